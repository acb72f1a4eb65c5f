#!/usr/bin/env python3
"""Figures of the channel bench from the tables that its deck writes."""

import argparse
import os
import sys

import numpy as np

from hr import (MeasureError, column, decibels, differential_tone, last_windows, read_table, split_pair,
                time_column, time_grid)
from settle import drift, node_values, settle_time

IF_HZ = 5e6
EMF_V = 0.02
BAND_V = 0.01
WINDOWS = 2
WINDOW_DB = 0.5

# The two runs at 120 MHz differ only in the sign of the 3 fLO + fIF tone.
# At 40 MHz one run from a supply ramp gives the gain and the start-up.
RUNS = ("plus.txt", "minus.txt")
STARTUP = "startup.txt"

# IF common mode and every transconductor bias node
WATCHED = [
    "cm:v(ifp),v(ifn)",
    "v(xdut.xgm.gnp)", "v(xdut.xgm.gnn)",
    "v(xdut.xgm.gpap)", "v(xdut.xgm.gpan)",
    "v(xdut.xgm.gpbp)", "v(xdut.xgm.gpbn)",
    "v(xdut.xgm.gpcp)", "v(xdut.xgm.gpcn)",
]
LO = ["v(xdut.lo0)", "v(xdut.lo1)", "v(xdut.lo2)", "v(xdut.lo3)"]

# Johnson states as lo0 lo1 lo2 lo3, each followed by the next
CYCLE = [0b0000, 0b1000, 0b1100, 0b1110, 0b1111, 0b0111, 0b0011, 0b0001]
NEXT = {state: CYCLE[(index + 1) % len(CYCLE)] for index, state in enumerate(CYCLE)}


def lo_legal_time(t, lines, threshold, final_start):
    """Time of the last illegal LO state or step; the final window must run the whole cycle."""
    bits = [np.asarray(line) > threshold for line in lines]
    states = bits[0] * 8 + bits[1] * 4 + bits[2] * 2 + bits[3]

    last_bad = 0.0
    previous = None
    for index, state in enumerate(states):
        state = int(state)
        bad = state not in NEXT or (previous is not None and state != previous and NEXT[previous] != state)
        if bad:
            last_bad = float(t[index])
        previous = state if state in NEXT else None

    seen = set(int(state) for state in states[t >= final_start])
    if seen != set(CYCLE):
        raise MeasureError(f"the LO does not run its 8-state cycle in the final window (states {sorted(seen)})")
    if last_bad >= final_start:
        raise MeasureError(f"the LO is still illegal at {last_bad:.6e} s, inside the final window")
    return last_bad


def lo_average(v, flo, dt):
    """Causal mean over one LO period, so LO ripple does not count as movement."""
    count = max(1, int(round(1 / (flo * dt))))
    running = np.cumsum(np.concatenate(([0.0], v)))
    smooth = np.empty_like(v)
    smooth[count - 1:] = (running[count:] - running[:-count]) / count
    smooth[:count - 1] = running[1:count] / np.arange(1, count)
    return smooth


def lo_frequency(path, vdd):
    """fLO from the rising edges of lo0 over the last IF period of a run."""
    names, data = read_table(path)
    try:
        t = time_column(names, data)
        start = last_windows(t, IF_HZ, 1)[0]
        high = column(names, data, LO[0])[t >= start] > vdd / 2
        rising = np.flatnonzero(high[1:] & ~high[:-1])
        if len(rising) < 2:
            raise MeasureError(f"{LO[0]} has {len(rising)} rising edges in the last IF period")
        edges = t[t >= start][rising + 1]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return (len(edges) - 1) / float(edges[-1] - edges[0])


class Unsettled(MeasureError):
    """A watched node still drifts in the last window of a run."""


def steady(path, flo, vdd):
    """Supply current and worst drift over the last IF period of one run, whose LO must be legal in both windows."""
    names, data = read_table(path)
    try:
        t = time_column(names, data)
        _, dt = time_grid(t)
        start = last_windows(t, IF_HZ, WINDOWS)[0]
        if start < t[0]:
            raise MeasureError(f"shorter than {WINDOWS} IF periods")
        final = last_windows(t, IF_HZ, 1)[0]

        window = t >= final - 1e-6 * dt
        supply = -column(names, data, "i(vdd)")[window].mean()

        # A run still moving in its window is void.
        worst = 0.0
        for node in WATCHED:
            smooth = lo_average(node_values(names, data, node), flo, dt)
            change = abs(drift(t, smooth, final, float(t[-1]), dt))
            if change > BAND_V:
                raise Unsettled(f"{node} drifts {change * 1e3:.1f} mV across the last window")
            worst = max(worst, change)
        lines = [column(names, data, name) for name in LO]
        lo_legal_time(t, lines, vdd / 2, start)
    except MeasureError as error:
        raise type(error)(f"{path}: {error}") from None
    return supply, worst


def startup_time(path, flo, vdd):
    """Last exit of a watched node from the band around its final value, or of the LO from its cycle."""
    names, data = read_table(path)
    try:
        t = time_column(names, data)
        _, dt = time_grid(t)
        final = last_windows(t, IF_HZ, 1)[0]
        latest = 0.0
        for node in WATCHED:
            smooth = lo_average(node_values(names, data, node), flo, dt)
            try:
                settled, _ = settle_time(t, smooth, BAND_V, 1 / IF_HZ, dt)
            except MeasureError as error:
                raise MeasureError(f"{node} {error}") from None
            latest = max(latest, settled)
        lines = [column(names, data, name) for name in LO]
        latest = max(latest, lo_legal_time(t, lines, vdd / 2, final))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return latest


def pair_figures(directory, flo, vdd):
    """Gain, HR3 and their checks from the plus and minus runs at 120 MHz."""
    plus_path, minus_path = (os.path.join(directory, name) for name in RUNS)
    fund, third = split_pair(plus_path, minus_path, "v(ifp)", "v(ifn)", IF_HZ, WINDOWS)
    rejection = [decibels(abs(a) / abs(b)) for a, b in zip(fund, third)]
    movement = abs(rejection[-1] - rejection[-2])

    try:
        supply_plus, drift_plus = steady(plus_path, flo, vdd)
        supply_minus, drift_minus = steady(minus_path, flo, vdd)
    except Unsettled as error:
        raise MeasureError(f"{error}, so the run is void") from None
    if movement > WINDOW_DB:
        raise MeasureError(
            f"HR3 moves {movement:.2f} dB between the last two IF periods "
            f"({rejection[-2]:.2f} then {rejection[-1]:.2f} dBc), so the run is void"
        )
    return [
        ("gain_db", decibels(abs(fund[-1]) / EMF_V)),
        ("hr3_db", rejection[-1]),
        ("hr3_window_db", movement),
        ("idd_ma", (supply_plus + supply_minus) / 2 * 1e3),
        ("drift_mv", max(drift_plus, drift_minus) * 1e3),
    ]


def startup_figures(directory, flo, vdd):
    """Gain, start-up and their checks from the one run at 40 MHz.

    A node that still drifts at the end has not started up within the run, so
    the start-up time is at least the run's length, which is printed alone:
    the gain and the current of such a run are not figures of a settled channel.
    """
    path = os.path.join(directory, STARTUP)
    times = read_table(path)[1][:, 0]
    start = last_windows(times, IF_HZ, 1)[0]
    fund = differential_tone(path, "v(ifp)", "v(ifn)", IF_HZ, start, 1)
    try:
        supply, drift_worst = steady(path, flo, vdd)
    except Unsettled as error:
        print(f"channel_post: {error}, so the start-up time is at least the run's length", file=sys.stderr)
        return [("settle_us", float(times[-1]) * 1e6)]
    return [
        ("gain_db", decibels(abs(fund) / EMF_V)),
        ("idd_ma", supply * 1e3),
        ("drift_mv", drift_worst * 1e3),
        ("settle_us", startup_time(path, flo, vdd) * 1e6),
    ]


def parse(argv):
    parser = argparse.ArgumentParser(description="Gain, HR3, supply current and start-up of one channel run.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--flo", type=float, default=float(os.environ.get("SIGNOFF_FLO", "nan")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        if not options.vdd > 0:
            raise MeasureError("vdd must be given (SIGNOFF_VDD or --vdd)")

        # A run without the at values (signoff sim --samples) has the deck's default fLO of 120 MHz.
        given = not np.isnan(options.flo)
        startup = given and options.flo < 60e6
        flo = lo_frequency(os.path.join(options.dir, STARTUP if startup else RUNS[0]), options.vdd)
        if given and abs(flo / options.flo - 1) > 0.01:
            raise MeasureError(f"the LO runs at {flo / 1e6:.2f} MHz, not at the {options.flo / 1e6:.2f} MHz asked for")
        values = (startup_figures if startup else pair_figures)(options.dir, flo, options.vdd)
    except (MeasureError, OSError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
