#!/usr/bin/env python3
"""Numerical floor of the channel bench's HR3 figure, from two runs of its deck at different tolerances."""

import argparse
import math
import os
import sys

from channel_post import IF_HZ, RUNS, WINDOWS
from hr import MeasureError, decibels, read_table, split_pair

# One code of a side path's trim moves H3/H1 by this much at 3 fLO.
TRIM_STEP = 0.00059


def last_window(directory):
    plus, minus = (os.path.join(directory, name) for name in RUNS)
    fundamental, third = split_pair(plus, minus, "v(ifp)", "v(ifn)", IF_HZ, WINDOWS)
    end = read_table(plus)[1][-1, 0]
    return fundamental[-1], third[-1], end


def compare(run, reference):
    fundamental, third, end = last_window(run)
    reference_fundamental, reference_third, reference_end = last_window(reference)
    if abs(end - reference_end) > 1e-6 / IF_HZ:
        raise MeasureError(f"{run} ends at {end:.6e} s and {reference} at {reference_end:.6e} s, so their windows differ")
    movement = abs(third - reference_third)
    if movement == 0:
        raise MeasureError(f"{run} and {reference} give the same H3 phasor, so the tolerances did not differ")
    return [
        ("hr3_db", decibels(abs(fundamental) / abs(third))),
        ("hr3_reference_db", decibels(abs(reference_fundamental) / abs(reference_third))),
        ("h3_move_uv", movement * 1e6),
        ("floor_dbc", decibels(abs(reference_fundamental) / movement)),
        ("floor_steps", movement / abs(reference_fundamental) / TRIM_STEP),
    ]


def parse(argv):
    parser = argparse.ArgumentParser(description="Movement of the H3 phasor between two channel runs, in dBc.")
    parser.add_argument("--run", required=True, help="folder of the run with the bench's own options")
    parser.add_argument("--reference", required=True, help="folder of the run at the tighter tolerance")
    parser.add_argument("--margin", type=float, default=10.0,
                        help="how far the floor must lie under the run's own H3 (dB)")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        if not math.isfinite(options.margin):
            raise MeasureError(f"--margin {options.margin} must be finite")
        figures = compare(options.run, options.reference)
    except MeasureError as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    floor, rejection = dict(figures)["floor_dbc"], dict(figures)["hr3_db"]
    if floor < rejection + options.margin:
        print(f"floor: {floor:.1f} dBc lies less than {options.margin:g} dB under the run's own H3 "
              f"({rejection:.1f} dBc)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
