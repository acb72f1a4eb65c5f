"""Generates the ngspice wrdata tables that tests/test_hr.py and tests/test_settle.py read."""

import sys
from pathlib import Path

import numpy as np

FIF = 5e6
START = 4e-7
STEP = 1e-9
TONE = 0.158
COMMON = 0.63


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f"{value: .9e} " for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def grid(stop, step=STEP):
    return np.arange(round(stop / step) + 1) * step


def cosine(t, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * t + phase)


def if_run(path, amplitude, phase, stop=6e-7):
    """IF output of one run: the tone at FIF among other bins, on a settling common mode."""
    t = grid(stop)
    common = COMMON + 0.2 * np.exp(-t / 2e-8) + cosine(t, 125e6, 0.01)

    # other bins of one 200 ns window: RF feedthrough at 125 MHz (fLO + fIF) is the largest
    differential = (
        cosine(t, FIF, amplitude, phase)
        + 0.02
        + cosine(t, 10e6, 0.05, 1.0)
        + cosine(t, 15e6, 0.03, 2.0)
        + cosine(t, 125e6, 0.3, 0.5)
    )
    supply = -5e-3 + cosine(t, 125e6, 2e-4)
    return write_table(path, {
        "time": t,
        "v(ifp)": common + differential / 2,
        "v(ifn)": common - differential / 2,
        "i(vdd)": supply,
    })


def settle_run(path):
    """Start-up of two bias nodes, the IF pair and a node still moving at the end."""
    t = grid(2e-6)
    common = 0.9 - 0.4 * np.exp(-t / 1.5e-7)
    swing = cosine(t, FIF, 0.3)
    return write_table(path, {
        "time": t,
        "v(xdut.bias1)": 0.9 - 0.5 * np.exp(-t / 1e-7),
        "v(xdut.bias2)": 0.6 + 0.5 * np.exp(-t / 2e-7),
        "v(ifp)": common + swing / 2,
        "v(ifn)": common - swing / 2,
        "v(xdut.creep)": 0.5 + 2e5 * t,
    })


def steady_run(path):
    """A node ramping 20 mV over 400..600 ns, a flat node with RF ripple and the IF pair."""
    t = grid(8e-7)
    swing = cosine(t, FIF, 0.3)
    return write_table(path, {
        "time": t,
        "v(xdut.ramp)": 0.6 + 1e5 * (t - START),
        "v(xdut.flat)": 0.7 + 0.02 * np.sin(2 * np.pi * 125e6 * t),
        "v(ifp)": 0.9 + swing / 2,
        "v(ifn)": 0.9 - swing / 2,
    })


def pair_runs(directory, fundamental, third, ramp=0.0, stop=6e-7, third_phase=-1.1):
    """Two runs whose 3 fLO + fIF tones have opposite signs, under a ramp and LO products common to both.

    ramp is the change of the differential IF over one IF period (V).
    """
    Path(directory).mkdir(parents=True, exist_ok=True)
    t = grid(stop)
    common = COMMON + cosine(t, 125e6, 0.01)
    shared = cosine(t, FIF, fundamental, 0.7) + ramp * FIF * t + cosine(t, 120e6, 0.05) + 0.02
    paths = []
    for sign, name in ((1, "plus.txt"), (-1, "minus.txt")):
        differential = shared + sign * cosine(t, FIF, third, third_phase)
        paths.append(write_table(Path(directory) / name, {
            "time": t,
            "v(ifp)": common + differential / 2,
            "v(ifn)": common - differential / 2,
        }))
    return paths


def main(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    if_run(directory / "fund.txt", TONE, phase=0.7)
    if_run(directory / "h3_40db.txt", TONE / 100, phase=-1.1)
    if_run(directory / "h3_60db.txt", TONE / 1000, phase=2.5)
    settle_run(directory / "settle.txt")
    steady_run(directory / "steady.txt")
    pair_runs(directory, TONE, 2e-4, ramp=1e-3)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py DIRECTORY")
    main(sys.argv[1])
