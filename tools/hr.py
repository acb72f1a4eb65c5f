#!/usr/bin/env python3
"""Conversion gain and harmonic rejection of the I channel from ngspice wrdata tables."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", re.ASCII)
NUMBER_CHARACTERS = str.maketrans("", "", "0123456789eE.+- \t\r\n")
NONFINITE = {"nan", "inf", "infinity"}

# Tables carry ten significant digits (numdgt=9), so every printed value is
# rounded to about one part in 1e9 of itself. Grid and floor checks allow that.
PRINT_RESOLUTION = 1e-9

GRID_SPREAD = 1e-6
WHOLE = 1e-6


class MeasureError(Exception):
    pass


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text table") from None

    lines = text.splitlines()
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last row is cut short (no line end)")

    # header
    first = next(number for number, line in enumerate(lines) if line.strip())
    names = lines[first].split()
    if all(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")

    # rows
    body = lines[first + 1:]
    numbers = range(first + 2, first + 2 + len(body))
    widths = set(map(len, map(str.split, body))) - {0}
    if not widths:
        raise MeasureError(f"{path}: header only, no data rows")
    if widths != {len(names)}:
        number, width = next(
            (number, len(line.split())) for number, line in zip(numbers, body)
            if len(line.split()) not in (0, len(names))
        )
        raise MeasureError(f"{path}:{number}: {width} fields, header has {len(names)}")

    # values, checked field by field only when the fast conversion fails
    joined = "\n".join(body)
    if joined.translate(NUMBER_CHARACTERS):
        raise MeasureError(bad_field(path, numbers, body))
    try:
        data = np.array(joined.split(), dtype=float).reshape(-1, len(names))
    except ValueError:
        raise MeasureError(bad_field(path, numbers, body)) from None

    bad = ~np.isfinite(data)
    if bad.any():
        filled = [number for number, line in zip(numbers, body) if line.strip()]
        raise MeasureError(f"{path}:{filled[int(np.argwhere(bad)[0][0])]}: value out of range")
    return names, data


def bad_field(path, numbers, body):
    for number, line in zip(numbers, body):
        for field in line.split():
            if NUMBER.fullmatch(field):
                continue
            if field.lstrip("+-").lower() in NONFINITE:
                return f"{path}:{number}: non-finite value '{field}'"
            return f"{path}:{number}: garbled field '{field}'"
    return f"{path}: stray characters between the values"


def column(names, data, name):
    count = names.count(name)
    if count == 0:
        raise MeasureError(f"no column '{name}' in the header ({' '.join(names)})")
    if count > 1:
        raise MeasureError(f"column '{name}' appears {count} times in the header")
    return data[:, names.index(name)]


def time_column(names, data):
    if names[0] != "time":
        raise MeasureError(f"first column is '{names[0]}', not time")
    return data[:, 0]


def time_grid(t):
    """Return (t0, dt) of a uniform time grid, or raise."""
    t = np.asarray(t, dtype=float)
    if len(t) < 2:
        raise MeasureError("fewer than two time points")
    steps = np.diff(t)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"time does not increase at data row {row + 1} (t = {t[row]:.9e} s)")

    # least-squares grid, so print rounding of single times averages out
    index = np.arange(len(t), dtype=float)
    index_centred = index - index.mean()
    dt = float(np.dot(index_centred, t - t.mean()) / np.dot(index_centred, index_centred))
    t0 = float(t.mean() - dt * index.mean())

    spread = float(steps.max() - steps.min())
    allowed = GRID_SPREAD * dt + 2 * PRINT_RESOLUTION * float(np.abs(t).max())
    if spread > allowed:
        raise MeasureError(
            f"time grid is not uniform (steps from {steps.min():.4e} to {steps.max():.4e} s); "
            "linearize before wrdata"
        )
    return t0, dt


def window_indices(t, f, start, periods):
    """Return (first, count) of the samples covering whole periods of f from start."""
    if not (math.isfinite(f) and f > 0 and math.isfinite(start) and math.isfinite(periods)):
        raise MeasureError(f"window of {periods:g} periods of {f:g} Hz from {start:g} s must be finite and positive")
    if periods < 1 or abs(periods - round(periods)) > WHOLE:
        raise MeasureError(f"window of {periods:g} periods must be a whole number of IF periods, at least one")
    periods = int(round(periods))
    t0, dt = time_grid(t)

    position = (start - t0) / dt
    count = periods / f / dt
    if abs(position - round(position)) > WHOLE:
        raise MeasureError(f"window start {start:.6e} s falls between samples (sample {position:.4f})")
    if abs(count - round(count)) > WHOLE:
        raise MeasureError(
            f"{periods} period(s) of {f:g} Hz span {count:.4f} samples of {dt:.6e} s, not a whole number"
        )
    first, count = int(round(position)), int(round(count))

    if first < 0:
        raise MeasureError(f"window start {start:.6e} s is before the first sample at {t[0]:.6e} s")
    if first + count > len(t) - 1:
        raise MeasureError(
            f"file ends at {t[-1]:.6e} s, before the window end at {start + periods / f:.6e} s"
        )
    if count <= 2 * periods:
        raise MeasureError(f"{count} samples cannot resolve {periods} period(s) of {f:g} Hz")
    return first, count


def coherent_amplitude(t, y, f, start, periods):
    """Peak phasor of y at f over whole periods from start, by rectangular FFT."""
    first, count = window_indices(t, f, start, periods)
    spectrum = np.fft.rfft(np.asarray(y, dtype=float)[first:first + count])
    return complex(2 * spectrum[int(round(periods))] / count)


def last_windows(t, f, count):
    """Starts of the last count whole periods of f, the last one ending on the last sample."""
    if not (isinstance(count, int) and count >= 1):
        raise MeasureError(f"{count!r} windows: must be a whole number, at least one")
    t0, dt = time_grid(t)
    end = t0 + dt * (len(t) - 1)
    return [end - (count - index) / f for index in range(count)]


def print_floor(*columns):
    return PRINT_RESOLUTION * max(float(np.abs(column).max()) for column in columns)


def differential_tone(path, plus, minus, f, start, periods):
    names, data = read_table(path)
    try:
        t = time_column(names, data)
        positive, negative = column(names, data, plus), column(names, data, minus)
        phasor = coherent_amplitude(t, positive - negative, f, start, periods)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    floor = print_floor(positive, negative)
    if not abs(phasor) > floor:
        raise MeasureError(
            f"{path}: no tone at {f:g} Hz in {plus} - {minus} above the print floor ({floor:.1e} V)"
        )
    return phasor


def window_tones(path, plus, minus, f, count):
    """Phasors at f of plus - minus in each of the last count periods, the end time and the print floor."""
    names, data = read_table(path)
    try:
        t = time_column(names, data)
        difference = column(names, data, plus) - column(names, data, minus)
        starts = last_windows(t, f, count)
        phasors = [coherent_amplitude(t, difference, f, start, 1) for start in starts]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return phasors, float(t[-1]), print_floor(column(names, data, plus), column(names, data, minus))


def split_pair(path_plus, path_minus, plus, minus, f, count):
    """Half sum and half difference of two runs that differ only in the sign of one tone.

    The half difference keeps exactly what follows that tone's sign, so settling and LO products
    common to both runs cancel in it. Windows are the last count periods of each run, and the
    two runs must end a whole number of periods apart so that every window sees the same phases.
    """
    tones_plus, end_plus, floor_plus = window_tones(path_plus, plus, minus, f, count)
    tones_minus, end_minus, floor_minus = window_tones(path_minus, plus, minus, f, count)
    offset = (end_plus - end_minus) * f
    if abs(offset - round(offset)) > WHOLE * max(1.0, abs(offset)):
        raise MeasureError(
            f"{path_plus} ends at {end_plus:.6e} s and {path_minus} at {end_minus:.6e} s, "
            f"not a whole number of periods of {f:g} Hz apart"
        )

    floor = max(floor_plus, floor_minus)
    common = [(a + b) / 2 for a, b in zip(tones_plus, tones_minus)]
    signed = [(a - b) / 2 for a, b in zip(tones_plus, tones_minus)]
    for label, phasors in (("common", common), ("sign-following", signed)):
        if not all(abs(phasor) > floor for phasor in phasors):
            raise MeasureError(
                f"{path_plus}, {path_minus}: no {label} tone at {f:g} Hz above the print floor ({floor:.1e} V)"
            )
    return common, signed


def decibels(ratio):
    return 20 * math.log10(ratio)


def degrees(phasor):
    return math.degrees(math.atan2(phasor.imag, phasor.real))


def parse(argv):
    parser = argparse.ArgumentParser(description="Conversion gain and HR of the differential IF by coherent FFT.")
    parser.add_argument("--fund", required=True, help="table of the run with the tone at fLO + fIF")
    parser.add_argument("--h3", required=True, help="table of the run with the tone at 3 fLO + fIF")
    parser.add_argument("--h5", help="table of the run with the tone at 5 fLO + fIF")
    parser.add_argument("--fif", type=float, required=True, help="IF frequency (Hz)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--periods", type=float, default=1, help="window length in IF periods")
    parser.add_argument("--emf", type=float, required=True, help="peak differential source EMF (V)")
    parser.add_argument("--plus", default="v(ifp)")
    parser.add_argument("--minus", default="v(ifn)")
    parser.add_argument("--prefix", default="")
    return parser.parse_args(argv)


def measure(options):
    if not (math.isfinite(options.emf) and options.emf > 0):
        raise MeasureError(f"EMF of {options.emf:g} V must be positive and finite")
    window = (options.plus, options.minus, options.fif, options.start, options.periods)

    fund = differential_tone(options.fund, *window)
    figures = [("gain_db", decibels(abs(fund) / options.emf))]
    phases = [("if_phase_deg", degrees(fund))]
    for label, path in (("h3", options.h3), ("h5", options.h5)):
        if path is None:
            continue
        harmonic = differential_tone(path, *window)
        figures.append((f"hr{label[1:]}_db", decibels(abs(fund) / abs(harmonic))))
        phases.append((f"{label}_phase_deg", degrees(harmonic)))
    return figures + phases


def main(argv=None):
    options = parse(argv)
    try:
        figures = measure(options)
    except MeasureError as error:
        print(f"hr: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{options.prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
