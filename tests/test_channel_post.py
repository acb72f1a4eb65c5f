import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

from channel_post import CYCLE, LO, WATCHED, lo_legal_time  # noqa: E402
from hr import MeasureError  # noqa: E402

STEP = 0.1e-9
FLO = 40e6
VDD = 1.8


def johnson_lines(t, start_state=None, hold=0.0):
    """lo0..lo3 of a clean Johnson counter at 8 FLO, optionally held in a state first."""
    clock = np.floor(t * 8 * FLO).astype(int)
    states = np.array([CYCLE[index % 8] for index in clock])
    if start_state is not None:
        states = np.where(t < hold, start_state, states)
    return [((states >> (3 - bit)) & 1) * VDD for bit in range(4)]


def write_table(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>16}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .9e}" for value in row) + "\n")


def channel_tables(directory, amplitude, rejection_db, settle_a, settle_b, lo_hold=0.0, h3_length=0.6e-6):
    t = np.arange(0, 1.0e-6 + STEP / 2, STEP)
    tone = amplitude * np.sin(2 * math.pi * 5e6 * t)
    third = tone / 10 ** (rejection_db / 20)
    ripple = 0.05 * np.sin(2 * math.pi * 2 * FLO * t)

    columns = {
        "v(ifp)": 0.3 + tone / 2 + ripple,
        "v(ifn)": 0.3 - tone / 2 + ripple,
        "i(vdd)": np.full_like(t, -7.5e-3),
    }
    lines = johnson_lines(t, start_state=0b0100, hold=lo_hold)
    columns.update(dict(zip(LO, lines)))
    for index, node in enumerate(WATCHED[1:]):
        # two bias nodes that settle late, at settle_a and settle_b
        late = settle_a if index == 0 else settle_b if index == 1 else 0.05e-6
        tau = late / math.log(0.5 / 0.01)
        columns[node] = 0.7 - 0.5 * np.exp(-t / tau)
    write_table(directory / "fund.txt", t, columns)
    short = t <= h3_length + STEP / 2
    write_table(directory / "h3.txt", t[short], {"v(ifp)": 0.3 + third[short] / 2, "v(ifn)": 0.3 - third[short] / 2})


def run_post(directory, flo=FLO):
    return subprocess.run(
        [sys.executable, str(TOOLS / "channel_post.py"), "--dir", str(directory), "--flo", str(flo), "--vdd", str(VDD)],
        capture_output=True, text=True,
    )


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_known_gain_and_rejection(tmp_path):
    channel_tables(tmp_path, 0.158, 40.0, 0.2e-6, 0.3e-6)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.158 / 0.02), abs=0.05)
    assert values["hr3_db"] == pytest.approx(40.0, abs=0.05)
    assert values["idd_ma"] == pytest.approx(7.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.2e-6, 0.45e-6), (0.45e-6, 0.2e-6)])
def test_settle_takes_the_later_node_in_either_order(tmp_path, first, second):
    channel_tables(tmp_path, 0.158, 40.0, first, second)
    values = figures(run_post(tmp_path).stdout)
    assert values["settle_us"] == pytest.approx(0.45, abs=0.01)


def test_settle_takes_the_lo_when_it_is_later(tmp_path):
    channel_tables(tmp_path, 0.158, 40.0, 0.2e-6, 0.3e-6, lo_hold=0.6e-6)
    values = figures(run_post(tmp_path).stdout)
    assert values["settle_us"] == pytest.approx(0.6, abs=0.01)


def test_no_startup_figure_at_120_mhz(tmp_path):
    channel_tables(tmp_path, 0.158, 40.0, 0.2e-6, 0.3e-6)
    values = figures(run_post(tmp_path, flo=120e6).stdout)
    assert "settle_us" not in values and "hr3_db" in values


def test_unsettled_window_voids_the_run(tmp_path):
    channel_tables(tmp_path, 0.158, 40.0, 0.2e-6, 2.0e-6)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "hr3_db" not in result.stdout


def test_missing_h3_table_fails(tmp_path):
    channel_tables(tmp_path, 0.158, 40.0, 0.2e-6, 0.3e-6)
    (tmp_path / "h3.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_table_fails(tmp_path):
    channel_tables(tmp_path, 0.158, 40.0, 0.2e-6, 0.3e-6)
    text = (tmp_path / "fund.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "fund.txt").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_lo_skipped_state_is_illegal():
    t = np.arange(0, 1e-6, STEP)
    lines = johnson_lines(t)
    # drop state 1100 once, so 1000 goes straight to 1110
    clock = np.floor(t * 8 * FLO).astype(int)
    skip = (clock == 2)
    lines[2] = np.where(skip, VDD, lines[2])
    assert lo_legal_time(t, lines, VDD / 2, 0.8e-6) == pytest.approx(2 / (8 * FLO), abs=2 * STEP)


def test_stuck_lo_fails():
    t = np.arange(0, 1e-6, STEP)
    lines = [np.zeros_like(t)] * 4
    with pytest.raises(MeasureError):
        lo_legal_time(t, lines, VDD / 2, 0.8e-6)
