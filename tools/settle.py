#!/usr/bin/env python3
"""Start-up settling and steadiness of channel nodes from ngspice wrdata tables."""

import argparse
import math
import sys

import numpy as np

from hr import MeasureError, column, read_table, time_column, time_grid

# A time within this fraction of a step of a window edge counts as on it.
EDGE = 1e-6


def node_values(names, data, node):
    if not node.startswith("cm:"):
        return column(names, data, node)

    # split at the comma that leaves two header names, since names may hold commas
    pair = node[3:]
    for position, character in enumerate(pair):
        if character == "," and pair[:position] in names and pair[position + 1:] in names:
            first, second = pair[:position], pair[position + 1:]
            return (column(names, data, first) + column(names, data, second)) / 2
    raise MeasureError(f"'{node}' does not name two header columns ({' '.join(names)})")


def load(path, nodes):
    names, data = read_table(path)
    try:
        t = time_column(names, data)
        _, dt = time_grid(t)
        values = {node: node_values(names, data, node) for node in nodes}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return t, dt, values


def settle_time(t, v, band, final_window, dt):
    """Return the last time outside final +- band, and final, the mean over the last final_window."""
    final_start = t[-1] - final_window
    final = v[t >= final_start - EDGE * dt].mean()
    outside = np.flatnonzero(np.abs(v - final) > band)
    if len(outside) == 0:
        return 0.0, final
    last = float(t[outside[-1]])
    if last >= final_start - EDGE * dt:
        raise MeasureError(
            f"leaves the {band * 1e3:g} mV band at {last:.6e} s, inside the final window "
            f"from {final_start:.6e} s, so it never settled"
        )
    return last, final


def drift(t, v, start, stop, dt):
    """Change of the least-squares straight line over [start, stop]."""
    inside = (t >= start - EDGE * dt) & (t <= stop + EDGE * dt)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples in {start:.6e} .. {stop:.6e} s")
    slope = np.polyfit(t[inside] - start, v[inside], 1)[0]
    return abs(float(slope)) * (stop - start)


def run_settle(options):
    if not all(math.isfinite(value) and value > 0 for value in (options.band, options.final_window)):
        raise MeasureError("band and final window must be positive and finite")
    t, dt, values = load(options.file, options.nodes)
    if options.final_window > (t[-1] - t[0]) / 2:
        raise MeasureError(
            f"{options.file}: final window {options.final_window:g} s is longer than half "
            f"the file ({t[-1] - t[0]:g} s)"
        )

    times = []
    for node, v in values.items():
        try:
            times.append(settle_time(t, v, options.band, options.final_window, dt)[0])
        except MeasureError as error:
            raise MeasureError(f"{options.file}: {node} {error}") from None
    return [(options.name, max(times) * 1e6)]


def run_steady(options):
    if not (math.isfinite(options.band) and options.band > 0):
        raise MeasureError("band must be positive and finite")
    if not (math.isfinite(options.start) and math.isfinite(options.stop) and options.stop > options.start):
        raise MeasureError(f"window {options.start:g} .. {options.stop:g} s must be finite, stop after start")
    t, dt, values = load(options.file, options.nodes)
    if options.start < t[0] - EDGE * dt or options.stop > t[-1] + EDGE * dt:
        raise MeasureError(
            f"{options.file}: window {options.start:.6e} .. {options.stop:.6e} s is not inside "
            f"the file ({t[0]:.6e} .. {t[-1]:.6e} s)"
        )

    drifts = {node: drift(t, v, options.start, options.stop, dt) for node, v in values.items()}
    worst = max(drifts, key=drifts.get)
    if drifts[worst] > options.band:
        raise MeasureError(
            f"{options.file}: {worst} drifts {drifts[worst] * 1e3:.3f} mV over "
            f"{options.start:g} .. {options.stop:g} s, beyond the {options.band * 1e3:g} mV band; run voided"
        )
    return [(options.name, drifts[worst] * 1e3)]


def parse(argv):
    parser = argparse.ArgumentParser(description="Start-up settling and steadiness of channel nodes.")
    modes = parser.add_subparsers(dest="mode", required=True)
    node_help = "column names, or cm:A,B for the common mode (A + B) / 2"

    settle = modes.add_parser("settle", help="last exit from the band around the final value")
    settle.add_argument("file")
    settle.add_argument("--nodes", nargs="+", required=True, help=node_help)
    settle.add_argument("--band", type=float, required=True, help="half width of the band (V)")
    settle.add_argument("--final-window", type=float, required=True, help="end of file averaged for the final value (s)")
    settle.add_argument("--name", default="settle_us")
    settle.set_defaults(run=run_settle)

    steady = modes.add_parser("steady", help="void a run still moving in the measurement window")
    steady.add_argument("file")
    steady.add_argument("--nodes", nargs="+", required=True, help=node_help)
    steady.add_argument("--start", type=float, required=True, help="window start (s)")
    steady.add_argument("--stop", type=float, required=True, help="window stop (s)")
    steady.add_argument("--band", type=float, required=True, help="largest drift allowed (V)")
    steady.add_argument("--name", default="drift_mv")
    steady.set_defaults(run=run_steady)
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        figures = options.run(options)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
