#!/usr/bin/env python3
"""Figures of the channel bench from the two tables that its deck writes."""

import argparse
import os
import sys

import numpy as np

from hr import MeasureError, column, decibels, differential_tone, read_table, time_column, time_grid
from settle import drift, node_values, settle_time

IF_HZ = 5e6
EMF_V = 0.02
BAND_V = 0.01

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


def figures(fund_path, h3_path, flo, vdd, startup):
    names, data = read_table(fund_path)
    t = time_column(names, data)
    _, dt = time_grid(t)
    period = 1 / IF_HZ
    start = float(t[-1]) - period
    if start <= 0:
        raise MeasureError(f"{fund_path}: shorter than one IF period")

    fund = differential_tone(fund_path, "v(ifp)", "v(ifn)", IF_HZ, start, 1)

    # The H3 run is shorter, so it has its own last IF period.
    h3_names, h3_data = read_table(h3_path)
    h3_start = float(time_column(h3_names, h3_data)[-1]) - period
    third = differential_tone(h3_path, "v(ifp)", "v(ifn)", IF_HZ, h3_start, 1)
    result = [("gain_db", decibels(abs(fund) / EMF_V)), ("hr3_db", decibels(abs(fund) / abs(third)))]

    window = t >= start - 1e-6 * dt
    supply = -column(names, data, "i(vdd)")[window].mean()
    result.append(("idd_ma", supply * 1e3))

    # Every run must be steady in its window, or its figures mean nothing.
    worst = 0.0
    for node in WATCHED:
        smooth = lo_average(node_values(names, data, node), flo, dt)
        change = abs(drift(t, smooth, start, float(t[-1]), dt))
        if change > BAND_V:
            raise MeasureError(f"{node} drifts {change * 1e3:.1f} mV across the window, so the run is void")
        worst = max(worst, change)
    result.append(("drift_mv", worst * 1e3))

    if startup:
        latest = 0.0
        for node in WATCHED:
            smooth = lo_average(node_values(names, data, node), flo, dt)
            settled, _ = settle_time(t, smooth, BAND_V, period, dt)
            latest = max(latest, settled)
        lines = [column(names, data, name) for name in LO]
        latest = max(latest, lo_legal_time(t, lines, vdd / 2, start))
        result.append(("settle_us", latest * 1e6))
    return result


def parse(argv):
    parser = argparse.ArgumentParser(description="Gain, HR3, supply current and start-up of one channel run.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--flo", type=float, default=float(os.environ.get("SIGNOFF_FLO", "nan")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        if not (options.flo > 0 and options.vdd > 0):
            raise MeasureError("fLO and vdd must be given (SIGNOFF_FLO, SIGNOFF_VDD or --flo, --vdd)")
        # The 40 MHz run is the long one that carries the start-up figure.
        startup = options.flo < 60e6
        values = figures(os.path.join(options.dir, "fund.txt"), os.path.join(options.dir, "h3.txt"),
                         options.flo, options.vdd, startup)
    except (MeasureError, OSError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
