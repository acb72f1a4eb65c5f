import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "model_ideal.txt"


def run(script, *args, root=ROOT, work):
    return subprocess.run(["bash", str(root / "tools" / script), *args], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(work), ROOT=str(root)))


def test_search_lines(tmp_path):
    listing = tmp_path / "dies.txt"
    listing.write_text(f"{IDEAL}\n{IDEAL}\n")
    result = run("model_cal_tb.sh", f"+list={listing}", "+seed=3", work=tmp_path / "run")
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines()]
    assert [fields[:2] for fields in lines] == [["seed", "0"], ["seed", "1"]]
    for fields in lines:
        code0, code90, hr3, hr5, hr3_nominal, measurements = fields[2:]
        assert 0 <= int(code0) <= 63 and 0 <= int(code90) <= 63
        assert float(hr3) > 60 > float(hr3_nominal)
        assert 4 < int(measurements) <= 128


def test_search_fails_on_a_missing_die(tmp_path):
    listing = tmp_path / "dies.txt"
    listing.write_text(f"{IDEAL}\n{tmp_path / 'absent.txt'}\n")
    result = run("model_cal_tb.sh", f"+list={listing}", "+seed=3", work=tmp_path / "run")
    assert result.returncode != 0
    assert not result.stdout.strip()


def test_benches_print_no_figure_without_the_logic(tmp_path):
    copy = tmp_path / "root"
    for folder in ("model", "benches", "tools", "tests/cases"):
        shutil.copytree(ROOT / folder, copy / folder)
    for script in ("cal_bench.sh", "model_null.sh"):
        result = run(script, root=copy, work=tmp_path / script)
        assert result.returncode != 0
        assert "failures" not in result.stdout
