#!/usr/bin/env python3
"""Trim codes that null one die's H3 vector, from its path phasors and LO edges."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from hr import MeasureError, column, read_table, time_column

CODES = 63
NOMINAL = 32

# quads as (line on the + sign, line on the - sign), paths A, B and C
QUADS = {"a": (0, 4), "b": (1, 5), "c": (2, 6)}
GAINS = ["ga32", "gb32", "gc32", "ga0", "ga63", "gc0", "gc63"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path, names=None):
    """The deck's own 'name = value' lines, each name exactly once; every name when names is None."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or (names is not None and match.group(1) not in names):
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}: {name} = '{field}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        found[name] = value
    missing = [name for name in names or [] if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def phasors(figures):
    return {name: complex(figures[f"{name}_re"], figures[f"{name}_im"]) for name in GAINS}


def crossings(t, v, level, rising):
    """Times where v crosses level upward (or downward), by linear interpolation."""
    above = v > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def lo_edges(t, lines, level, period):
    """Rising and falling time of each line in the last whole LO cycle, lo0's rise first."""
    rises0 = crossings(t, lines[0], level, True)
    usable = rises0[rises0 + 1.4 * period <= t[-1]]
    if len(usable) == 0:
        raise MeasureError("no whole LO cycle after a rise of lo0")
    start = usable[-1]
    edges = []
    for k, line in enumerate(lines):
        rises = crossings(t, line, level, True)
        rises = rises[rises >= start - period / 16]
        if len(rises) == 0:
            raise MeasureError(f"lo{k} does not rise in the last cycle")
        falls = crossings(t, line, level, False)
        falls = falls[falls > rises[0]]
        if len(falls) == 0:
            raise MeasureError(f"lo{k} does not fall in the last cycle")
        edges.append((rises[0], falls[0]))
    return edges


def circular_mean(first, second, period):
    """Midpoint of two times on the LO circle, taking the shorter arc."""
    difference = (second - first + period / 2) % period - period / 2
    return first + difference / 2


def harmonic(t_up, t_down, period, n):
    """Complex Fourier coefficient n of a +-1 wave, +1 from t_up to t_down."""
    w = 2 * math.pi * n / period
    t_down = t_up + (t_down - t_up) % period

    def integral(a, b):
        return (cmath.exp(-1j * w * a) - cmath.exp(-1j * w * b)) / (1j * w)

    return (integral(t_up, t_down) - integral(t_down, t_up + period)) / period


def quad_harmonic(edges, quad, period, n):
    plus, minus = QUADS[quad]
    t_up = circular_mean(edges[plus][0], edges[minus][1], period)
    t_down = circular_mean(edges[plus][1], edges[minus][0], period)
    return harmonic(t_up, t_down, period, n)


def edge_offsets(edges, period):
    """Each line's rise and fall against lo0's rise plus its ideal place, in s."""
    eighth = period / 8
    start = edges[0][0]
    offsets = []
    for k, (rise, fall) in enumerate(edges):
        if k > 0:
            offsets.append((f"lo{k}_rise_ps", rise - start - k * eighth))
        offsets.append((f"lo{k}_fall_ps", fall - start - k * eighth - period / 2))
    return offsets


def quad_delay(lo3, path, period):
    """Delay of a quad's H3 switching phasor against quad A's, beyond its ideal k x 45 deg."""
    k = {"b": 1, "c": 2}[path]
    turn = lo3[path] / lo3["a"] * cmath.exp(1j * 3 * k * math.pi / 4)
    return -cmath.phase(turn) / (3 * 2 * math.pi / period)


def null_codes(gains, lo3):
    """Codes of A and C that null the summed H3 vector, taking each trim as linear in its code."""
    residual = sum(gains[f"g{path}32"] * lo3[path].conjugate() for path in "abc")
    step_a = (gains["ga63"] - gains["ga0"]) / CODES * lo3["a"].conjugate()
    step_c = (gains["gc63"] - gains["gc0"]) / CODES * lo3["c"].conjugate()
    matrix = np.array([[step_a.real, step_c.real], [step_a.imag, step_c.imag]])
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(step_a) * abs(step_c):
        raise MeasureError("the two trim vectors are parallel, so no pair of codes nulls H3")
    x, y = np.linalg.solve(matrix, [-residual.real, -residual.imag])
    return NOMINAL + float(x), NOMINAL + float(y)


def reach(c0, c90):
    """Distance in codes from the nearer end of the range, over both codes."""
    return min(c0, CODES - c0, c90, CODES - c90)


def figures(run_log, edge_table, vdd):
    printed = read_figures(run_log, ["flo_hz"] + [f"{name}_{part}" for name in GAINS for part in ("re", "im")])
    gains = phasors(printed)
    flo = printed["flo_hz"]
    if not flo > 0:
        raise MeasureError(f"{run_log}: fLO of {flo:g} Hz")
    names, data = read_table(edge_table)
    try:
        t = time_column(names, data)
        lines = [column(names, data, f"v(lo{k})") for k in range(8)]
        edges = lo_edges(t, lines, vdd / 2, 1 / flo)
    except MeasureError as error:
        raise MeasureError(f"{edge_table}: {error}") from None
    lo3 = {path: quad_harmonic(edges, path, 1 / flo, 3) for path in QUADS}
    c0, c90 = null_codes(gains, lo3)
    result = [("c0_null", c0), ("c90_null", c90), ("reach_codes", reach(c0, c90))]
    result += [(f"quad_{path}_skew_ps", quad_delay(lo3, path, 1 / flo) * 1e12) for path in "bc"]
    result += [(name, value * 1e12) for name, value in edge_offsets(edges, 1 / flo)]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim codes that null the H3 vector of one die.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    options = parser.parse_args(argv)
    try:
        if not options.vdd > 0:
            raise MeasureError("vdd must be positive (SIGNOFF_VDD or --vdd)")
        values = figures(os.path.join(options.dir, "run.log"), os.path.join(options.dir, "lo_edges.txt"),
                         options.vdd)
    except MeasureError as error:
        print(f"trim_reach: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
