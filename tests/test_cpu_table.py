import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cpu_table  # noqa: E402
from hr import MeasureError  # noqa: E402


def run_folder(path, start, seconds, files=("run.sp", "run.log")):
    path.mkdir(parents=True)
    for index, name in enumerate(files):
        (path / name).write_text("x\n")
        moment = start + (seconds if index == len(files) - 1 else 0)
        os.utime(path / name, (moment, moment))
    return path


@pytest.fixture
def config(tmp_path):
    folder = tmp_path / "druhm"
    run_folder(folder / "spec" / "channel" / "tt_flo_120000000.0", 1000, 300)
    run_folder(folder / "spec" / "channel" / "ss_flo_120000000.0", 1000, 420)
    run_folder(folder / "spec" / "tia_loop" / "tt", 2000, 12)
    nested = folder / "spec" / "model_agree" / "tt_flo_40000000.0"
    run_folder(nested / "channel_52_32", 3000, 50)
    run_folder(nested / "channel_32_8", 3060, 40, files=("run.sp", "run.log", "plus.txt"))
    run_folder(folder / "faults" / "gm_slow_bias", 5000, 360, files=("patch.log", "run.log"))
    run_folder(folder / "faults" / "clean-spec", 5000, 900, files=("run.log", "report.json"))
    return folder


def test_parts_are_differences(tmp_path):
    parts = tmp_path / "parts.txt"
    parts.write_text("layout 30\npytest 90\nsignoff:druhm 6090\n")
    assert cpu_table.part_seconds(parts) == [("layout", 30), ("pytest", 60), ("signoff:druhm", 6000)]


def test_run_is_first_to_last_file(config):
    assert cpu_table.run_seconds(config / "spec" / "channel" / "ss_flo_120000000.0") == pytest.approx(420)
    # a command bench's runs in subfolders: from 3000 to 3100
    assert cpu_table.run_seconds(config / "spec" / "model_agree" / "tt_flo_40000000.0") == pytest.approx(100)


def test_benches_and_faults(config):
    benches = cpu_table.bench_runs(config)
    assert sorted(benches["channel"]) == pytest.approx([300, 420])
    assert benches["tia_loop"] == pytest.approx([12])
    assert cpu_table.fault_runs(config) == {"gm_slow_bias": pytest.approx(360)}


@pytest.mark.parametrize("first, second", [(300, 420), (420, 300)])
def test_table_orders_by_cost_and_keeps_the_longest(tmp_path, first, second):
    folder = tmp_path / "druhm"
    run_folder(folder / "spec" / "channel" / "a", 0, first)
    run_folder(folder / "spec" / "channel" / "b", 0, second)
    run_folder(folder / "spec" / "gm_loop" / "tt", 0, 6)
    parts = tmp_path / "parts.txt"
    parts.write_text("layout 60\nsignoff:druhm 1260\n")
    text = cpu_table.table(cpu_table.part_seconds(parts), [("druhm", folder)])
    rows = [line.split() for line in text.splitlines() if line.strip()]
    assert ["make", "test", "21.0"] in rows
    assert ["signoff:druhm", "20.0"] in rows
    channel = next(row for row in rows if row[0] == "channel")
    assert channel == ["channel", "2", "12.0", "7.0"]
    assert text.index("channel ") < text.index("gm_loop ")


@pytest.mark.parametrize("text, reason", [
    ("layout 30\npytest\n", "expected 'part seconds'"),
    ("layout 30\npytest ninety\n", "not a number"),
    ("layout 30\npytest 20\n", "falls"),
    ("", "holds no part"),
])
def test_garbled_parts_fail(tmp_path, text, reason):
    parts = tmp_path / "parts.txt"
    parts.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        cpu_table.part_seconds(parts)


def test_missing_inputs_fail(tmp_path, capsys):
    assert cpu_table.main(["--parts", str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err
    parts = tmp_path / "parts.txt"
    parts.write_text("layout 30\n")
    assert cpu_table.main(["--parts", str(parts), "--config", f"druhm={tmp_path / 'none'}"]) == 1
    assert "no sign-off run" in capsys.readouterr().err
    assert cpu_table.main(["--parts", str(parts), "--config", "druhm"]) == 1
    empty = tmp_path / "empty" / "spec" / "channel" / "tt"
    empty.mkdir(parents=True)
    with pytest.raises(MeasureError, match="holds no file"):
        cpu_table.run_seconds(empty)
