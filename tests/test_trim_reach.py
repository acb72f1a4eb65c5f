import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

from hr import MeasureError  # noqa: E402
from trim_reach import GAINS, harmonic, lo_edges, null_codes, quad_harmonic, read_figures, reach  # noqa: E402

FLO = 120e6
PERIOD = 1 / FLO
VDD = 1.8
STEP = 0.5e-12


def ideal_lo3(delays=(0.0, 0.0, 0.0)):
    """Third-harmonic phasors of ideal quads A, B and C, each with an extra delay."""
    return {path: harmonic(k * PERIOD / 8 + delay, k * PERIOD / 8 + delay + PERIOD / 2, PERIOD, 3)
            for k, (path, delay) in enumerate(zip("abc", delays))}


def side_gains(a=1.0, b=1.4, c=1.0, step=0.005):
    """Path phasors at code 32 and the side paths at both ends, +-15.75% about 32."""
    return {"ga32": a, "gb32": b, "gc32": c,
            "ga0": a - 32 * step, "ga63": a + 31 * step,
            "gc0": c - 32 * step, "gc63": c + 31 * step}


# lo lines and edges

def test_square_wave_harmonics():
    assert abs(harmonic(0, PERIOD / 2, PERIOD, 1)) == pytest.approx(2 / math.pi, rel=1e-9)
    assert abs(harmonic(0, PERIOD / 2, PERIOD, 3)) == pytest.approx(2 / (3 * math.pi), rel=1e-9)
    assert abs(harmonic(0, PERIOD / 2, PERIOD, 2)) == pytest.approx(0, abs=1e-12)


def test_quad_harmonic_is_delayed_by_its_phase():
    edges = []
    for k in range(8):
        rise = k * PERIOD / 8
        edges.append((rise, rise + PERIOD / 2))
    ratio = quad_harmonic(edges, "c", PERIOD, 3) / quad_harmonic(edges, "a", PERIOD, 3)
    assert cmath.phase(ratio) == pytest.approx(cmath.phase(cmath.exp(-3j * math.pi / 2)), abs=1e-9)


def lo_waveforms(delay_of_line=None):
    """Eight 50% lines with 60 ps edges, lo k k x 45 deg late, lo3 shifted by delay_of_line."""
    t = np.arange(0, 2.6 * PERIOD, STEP)
    lines = []
    for k in range(8):
        shift = k * PERIOD / 8 + (delay_of_line if (delay_of_line is not None and k == 3) else 0.0)
        phase = ((t - shift) % PERIOD) / PERIOD
        edge = 60e-12 / PERIOD
        level = np.clip(np.minimum(phase, 0.5 - phase) / edge + 0.5, 0, 1)
        lines.append(level * VDD)
    return t, lines


def test_edges_found_in_the_last_cycle():
    t, lines = lo_waveforms(delay_of_line=5e-12)
    edges = lo_edges(t, lines, VDD / 2, PERIOD)
    start = edges[0][0]
    assert edges[3][0] - start == pytest.approx(3 * PERIOD / 8 + 5e-12, abs=0.2e-12)
    assert edges[3][1] - edges[3][0] == pytest.approx(PERIOD / 2, abs=0.2e-12)
    assert start + 1.4 * PERIOD <= t[-1]


def test_no_whole_cycle_fails():
    t, lines = lo_waveforms()
    short = t < 1.2 * PERIOD
    with pytest.raises(MeasureError):
        lo_edges(t[short], [line[short] for line in lines], VDD / 2, PERIOD)


# null codes

def test_ideal_quads_with_low_path_a():
    # 5 : 7 : 5 with path A 2% low: the residual is -0.00995 - 0.01005j, so A moves
    # up by 1.99 codes and C down by 2.01 codes.
    c0, c90 = null_codes(side_gains(a=0.98), ideal_lo3())
    assert c0 == pytest.approx(33.99, abs=0.02)
    assert c90 == pytest.approx(29.99, abs=0.02)


def test_a_late_quad_c_moves_code_a():
    # quad C 5 ps late turns its H3 vector, which only the 0 deg trim reaches
    lo3_early = ideal_lo3()
    lo3_late = ideal_lo3(delays=(0.0, 0.0, 5e-12))
    gains = side_gains()
    early = null_codes(gains, lo3_early)
    late = null_codes(gains, lo3_late)
    turn = 3 * 2 * math.pi * FLO * 5e-12
    assert late[0] - early[0] == pytest.approx(-math.sin(turn) / 0.005, rel=0.02)
    assert late[1] - early[1] == pytest.approx((1 - math.cos(turn)) / 0.005, abs=0.002)


def test_parallel_trims_fail():
    lo3 = ideal_lo3()
    lo3["c"] = lo3["a"]
    with pytest.raises(MeasureError):
        null_codes(side_gains(), lo3)


@pytest.mark.parametrize("c0, c90, expected", [(5.5, 40, 5.5), (40, 5.5, 5.5), (60, 20, 3), (20, 60, 3)])
def test_reach_takes_the_nearer_end_in_both_orders(c0, c90, expected):
    assert reach(c0, c90) == pytest.approx(expected)


# inputs

def gain_lines(gains):
    lines = [f"flo_hz = {FLO:g}"]
    for name in GAINS:
        lines += [f"{name}_re = {gains[name].real:.9g}", f"{name}_im = {gains[name].imag:.9g}"]
    return "\n".join(lines) + "\n"


def write_run(directory, gains, lines=True):
    (directory / "run.log").write_text("Doing analysis\n" + gain_lines(gains))
    if lines:
        t, waves = lo_waveforms()
        names = ["time"] + [f"v(lo{k})" for k in range(8)]
        rows = np.column_stack([t] + waves)
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
        (directory / "lo_edges.txt").write_text(text)


def run_tool(directory):
    return subprocess.run([sys.executable, str(TOOLS / "trim_reach.py"), "--dir", str(directory), "--vdd", str(VDD)],
                          capture_output=True, text=True)


def test_whole_run_prints_the_codes(tmp_path):
    gains = {name: complex(value) for name, value in side_gains(a=0.98).items()}
    write_run(tmp_path, gains)
    done = run_tool(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["c0_null"]) == pytest.approx(33.99, abs=0.05)
    assert float(figures["c90_null"]) == pytest.approx(29.99, abs=0.05)
    assert float(figures["reach_codes"]) == pytest.approx(63 - 33.99, abs=0.05)
    assert abs(float(figures["quad_c_skew_ps"])) < 0.2


def test_missing_edge_table_fails(tmp_path):
    write_run(tmp_path, {name: complex(value) for name, value in side_gains().items()}, lines=False)
    done = run_tool(tmp_path)
    assert done.returncode == 1
    assert "lo_edges.txt" in done.stderr


def test_missing_gain_fails(tmp_path):
    write_run(tmp_path, {name: complex(value) for name, value in side_gains().items()})
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("gc63_im")) + "\n")
    done = run_tool(tmp_path)
    assert done.returncode == 1
    assert "gc63_im" in done.stderr


def test_garbled_gain_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ga32_re = 0.0x1\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_figures(log, ["ga32_re"])


def test_gain_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ga32_re = 1\nga32_re = 2\n")
    with pytest.raises(MeasureError, match="twice"):
        read_figures(log, ["ga32_re"])
