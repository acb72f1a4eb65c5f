import math
import os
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
FLO = 120e6
VDD = 1.8
FIF = 5e6
TONE = 0.158


def johnson_lines(t, flo=FLO, start_state=None, hold=0.0):
    """lo0..lo3 of a clean Johnson counter at 8 fLO, optionally held in a state first."""
    clock = np.floor(t * 8 * flo + 1e-6).astype(int)
    states = np.array([CYCLE[index % 8] for index in clock])
    if start_state is not None:
        states = np.where(t < hold, start_state, states)
    return [((states >> (3 - bit)) & 1) * VDD for bit in range(4)]


def write_table(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[name] for name in columns])
    header = " ".join(f"{name:>16}" for name in names)
    np.savetxt(path, rows, fmt="% .9e", header=header, comments="")


def run_table(path, stop, sign, flo=FLO, rejection_db=58.0, third_step_db=0.0, ramp=0.0,
              settle=(0.05e-6, 0.05e-6), lo_hold=0.0, drift=None, supply=-7.5e-3):
    """One run: fundamental plus or minus the H3 response, the LO and every watched node.

    third_step_db scales the H3 response in the last IF period only. ramp is the change of the
    differential IF over one IF period, the same in both runs. drift is (node, volts per IF
    period), a straight line over the last two IF periods.
    """
    t = np.arange(0, stop + STEP / 2, STEP)
    third = TONE / 10 ** (rejection_db / 20) * np.where(t > stop - 1 / FIF + STEP / 2, 10 ** (third_step_db / 20), 1.0)
    differential = TONE * np.cos(2 * math.pi * FIF * t + 0.7) + sign * third * np.cos(2 * math.pi * FIF * t - 1.1)
    differential += ramp * FIF * t
    ripple = 0.05 * np.sin(2 * math.pi * 2 * flo * t)

    columns = {
        "v(ifp)": 0.3 + differential / 2 + ripple,
        "v(ifn)": 0.3 - differential / 2 + ripple,
        "i(vdd)": np.full_like(t, supply),
    }
    columns.update(dict(zip(LO, johnson_lines(t, flo, start_state=0b0100, hold=lo_hold))))
    for index, node in enumerate(WATCHED[1:]):
        # two bias nodes that settle late, at settle[0] and settle[1]
        late = settle[index] if index < 2 else 0.05e-6
        tau = late / math.log(0.5 / 0.01)
        columns[node] = 0.7 - 0.5 * np.exp(-t / tau)
        if drift is not None and drift[0] == node:
            columns[node] = columns[node] + drift[1] * np.clip((t - (stop - 2 / FIF)) * FIF, 0, 2)
    write_table(path, t, columns)


def channel_tables(directory, plus=None, minus=None, stop=0.6e-6, minus_stop=None, **common):
    """The plus and minus runs at 120 MHz."""
    run_table(directory / "plus.txt", stop, 1, **{**common, **(plus or {})})
    run_table(directory / "minus.txt", minus_stop or stop, -1, **{"supply": -7.7e-3, **common, **(minus or {})})


def startup_table(directory, **options):
    """The 40 MHz run from a supply ramp, fundamental alone, whose bias nodes settle at 0.2 and 0.3 us."""
    run_table(directory / "startup.txt", 1.0e-6, 0, **{"flo": 40e6, "settle": (0.2e-6, 0.3e-6), **options})


def run_post(directory, flo=FLO):
    command = [sys.executable, str(TOOLS / "channel_post.py"), "--dir", str(directory), "--vdd", str(VDD)]
    if flo is not None:
        command += ["--flo", str(flo)]
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_FLO"}
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def passing(directory, flo=FLO):
    result = run_post(directory, flo)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def voided(directory, flo=FLO):
    result = run_post(directory, flo)
    assert result.returncode != 0 and result.stdout == ""
    return result.stderr


# known answers

def test_known_gain_and_rejection(tmp_path):
    channel_tables(tmp_path)
    values = passing(tmp_path)
    assert values["gain_db"] == pytest.approx(20 * math.log10(TONE / 0.02), abs=0.01)
    assert values["hr3_db"] == pytest.approx(58.0, abs=0.01)
    assert values["hr3_window_db"] == pytest.approx(0.0, abs=0.01)
    assert values["idd_ma"] == pytest.approx(7.6, abs=1e-3)


def test_h3_under_a_ramp_is_read_within_half_a_db(tmp_path):
    # 0.2 mV of H3 response under 1 mV of drift in every IF period
    rejection = 20 * math.log10(TONE / 2e-4)
    channel_tables(tmp_path, rejection_db=rejection, ramp=1e-3)
    values = passing(tmp_path)
    assert values["hr3_db"] == pytest.approx(rejection, abs=0.5)
    assert values["hr3_window_db"] < 0.5


def test_runs_of_the_same_sign_fail(tmp_path):
    channel_tables(tmp_path)
    run_table(tmp_path / "minus.txt", 0.6e-6, 1)
    assert "sign-following" in voided(tmp_path)


def test_runs_of_unequal_length_pair_up(tmp_path):
    channel_tables(tmp_path, minus_stop=1.0e-6)
    assert passing(tmp_path)["hr3_db"] == pytest.approx(58.0, abs=0.01)


def test_swapped_runs_read_the_same(tmp_path):
    channel_tables(tmp_path)
    straight = passing(tmp_path)
    (tmp_path / "plus.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "minus.txt").rename(tmp_path / "plus.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "minus.txt")
    assert passing(tmp_path)["hr3_db"] == pytest.approx(straight["hr3_db"], abs=1e-3)


# the two windows

@pytest.mark.parametrize("step", [0.3, -0.3])
def test_window_movement_is_printed(tmp_path, step):
    channel_tables(tmp_path, third_step_db=step)
    values = passing(tmp_path)
    assert values["hr3_window_db"] == pytest.approx(0.3, abs=0.02)
    assert values["hr3_db"] == pytest.approx(58.0 - step, abs=0.02)


@pytest.mark.parametrize("step", [0.7, -0.7])
def test_moving_h3_voids_the_run(tmp_path, step):
    channel_tables(tmp_path, third_step_db=step)
    assert "moves 0.70 dB" in voided(tmp_path)


@pytest.mark.parametrize("plus, minus", [(3e-3, 5e-3), (5e-3, 3e-3)])
def test_drift_takes_the_worse_run(tmp_path, plus, minus):
    channel_tables(tmp_path, plus={"drift": ("v(xdut.xgm.gpbp)", plus)}, minus={"drift": ("v(xdut.xgm.gnn)", minus)})
    assert passing(tmp_path)["drift_mv"] == pytest.approx(5.0, abs=0.2)


@pytest.mark.parametrize("run", ["plus", "minus"])
def test_drift_in_either_run_voids_it(tmp_path, run):
    channel_tables(tmp_path, **{run: {"drift": ("v(xdut.xgm.gpcn)", 20e-3)}})
    assert "v(xdut.xgm.gpcn) drifts" in voided(tmp_path)


def test_unsettled_pair_is_void(tmp_path):
    channel_tables(tmp_path, plus={"settle": (0.2e-6, 2.0e-6)})
    assert "v(xdut.xgm.gnn) drifts" in voided(tmp_path)


# the 40 MHz run

def test_known_gain_and_startup_at_40_mhz(tmp_path):
    startup_table(tmp_path)
    values = passing(tmp_path, flo=40e6)
    assert values["gain_db"] == pytest.approx(20 * math.log10(TONE / 0.02), abs=0.01)
    assert values["idd_ma"] == pytest.approx(7.5, abs=1e-3)
    assert values["settle_us"] == pytest.approx(0.3, abs=0.025)
    assert "hr3_db" not in values


@pytest.mark.parametrize("first, second", [(0.2e-6, 0.45e-6), (0.45e-6, 0.2e-6)])
def test_settle_takes_the_later_node_in_either_order(tmp_path, first, second):
    startup_table(tmp_path, settle=(first, second))
    assert passing(tmp_path, flo=40e6)["settle_us"] == pytest.approx(0.45, abs=0.01)


def test_settle_takes_the_lo_when_it_is_later(tmp_path):
    startup_table(tmp_path, lo_hold=0.6e-6)
    assert passing(tmp_path, flo=40e6)["settle_us"] == pytest.approx(0.6, abs=0.01)


def test_unsettled_startup_takes_the_whole_run(tmp_path):
    # a node still moving at the end has not started up within the run
    startup_table(tmp_path, settle=(0.2e-6, 2.0e-6))
    values = passing(tmp_path, flo=40e6)
    assert values == {"settle_us": pytest.approx(1.0, abs=1e-6)}


def test_no_startup_figure_at_120_mhz(tmp_path):
    channel_tables(tmp_path)
    values = passing(tmp_path)
    assert "settle_us" not in values and values["hr3_db"] == pytest.approx(58.0, abs=0.01)


def test_lo_frequency_comes_from_the_run_when_not_given(tmp_path):
    channel_tables(tmp_path)
    assert "hr3_db" in passing(tmp_path, flo=None)


def test_lo_at_another_frequency_fails(tmp_path):
    channel_tables(tmp_path, flo=100e6)
    assert "runs at 100.00 MHz, not at the 120.00 MHz" in voided(tmp_path)


# refusals

def test_runs_must_end_whole_if_periods_apart(tmp_path):
    channel_tables(tmp_path, minus_stop=0.55e-6)
    assert "not a whole number of periods" in voided(tmp_path)


@pytest.mark.parametrize("table, flo", [("minus.txt", 120e6), ("startup.txt", 40e6)])
def test_missing_table_fails(tmp_path, table, flo):
    channel_tables(tmp_path)
    startup_table(tmp_path)
    (tmp_path / table).unlink()
    assert f"{table}: cannot read" in voided(tmp_path, flo=flo)


def test_garbled_table_fails(tmp_path):
    channel_tables(tmp_path)
    text = (tmp_path / "minus.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "minus.txt").write_text("\n".join(text) + "\n")
    assert "garbled" in voided(tmp_path)


def test_short_run_fails(tmp_path):
    channel_tables(tmp_path, minus_stop=0.2e-6)
    assert "before the first sample" in voided(tmp_path)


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
