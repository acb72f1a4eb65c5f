#!/usr/bin/env python3
"""The datasheet's PNG plots, each from the runs named on its command line."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import model_params
from hr import MeasureError, column, read_table, time_grid

IF_HZ = 5e6
WINDOW_S = 0.4e-6
SPECTRUM_TOP_HZ = 100e6
CODES = 64
ZOOM = 8
SEEDS = 200
SWEEP_HZ = (40e6, 60e6, 80e6, 100e6, 120e6)
HR3_CAL_DB = 55
SIZE_IN = (8, 5)
DPI = 100


def pyplot():
    """matplotlib with a file-only backend; it is needed by the plots alone."""
    os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="matplotlib-"))
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, options, inputs):
    """The PNG, with a footer that names the run its data came from."""
    footer = 0.04
    engine = figure.get_layout_engine()
    if engine is not None:
        engine.set(rect=(0, footer, 1, 1 - footer))
    else:
        figure.tight_layout(rect=(0, footer, 1, 1))
    figure.text(0.01, 0.01, f"Data: {options.source or ', '.join(map(str, inputs))}", fontsize=7, color="0.4")
    figure.savefig(options.output, dpi=DPI, metadata={"Software": None})
    print(f"plots: wrote {options.output}")


# IF spectrum of the H3 response

def differential(path):
    names, data = read_table(path)
    try:
        t = column(names, data, "time")
        return t, column(names, data, "v(ifp)") - column(names, data, "v(ifn)")
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def last_window(t, v, span):
    """The last span seconds of a uniform grid, a whole number of samples."""
    _, dt = time_grid(t)
    count = int(round(span / dt))
    if count > len(t) - 1:
        raise MeasureError(f"the run lasts {t[-1] - t[0]:.3g} s, shorter than the {span:.3g} s window")
    return v[-count:], dt


def spectrum(v, dt):
    """Peak amplitude of each bin in V, for a window of whole periods."""
    amplitude = np.abs(np.fft.rfft(v)) * 2 / len(v)
    amplitude[0] /= 2
    return np.fft.rfftfreq(len(v), dt), amplitude


def if_spectrum(options):
    folder = Path(options.run)
    t_plus, plus = differential(folder / "plus.txt")
    t_minus, minus = differential(folder / "minus.txt")
    if len(t_plus) != len(t_minus) or np.max(np.abs(t_plus - t_minus)) > 1e-15:
        raise MeasureError(f"{folder}: plus.txt and minus.txt are not on the same time grid")
    h3, dt = last_window(t_plus, (plus - minus) / 2, WINDOW_S)
    fund, _ = last_window(t_plus, (plus + minus) / 2, WINDOW_S)
    frequency, h3_amplitude = spectrum(h3, dt)
    _, fund_amplitude = spectrum(fund, dt)
    shown = frequency <= SPECTRUM_TOP_HZ
    tone = int(np.argmin(np.abs(frequency - IF_HZ)))
    floor = 1e-12
    h3_db = 20 * np.log10(np.maximum(h3_amplitude, floor))
    fund_db = 20 * np.log10(np.maximum(fund_amplitude, floor))
    rejection = fund_db[tone] - h3_db[tone]

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(frequency[shown] / 1e6, fund_db[shown], "o-", color="0.7", markersize=3,
              label="fundamental at fLO - 5 MHz, half sum")
    axes.plot(frequency[shown] / 1e6, h3_db[shown], "o-", color="C0", markersize=3,
              label="H3 response at 3 fLO + 5 MHz, half difference")
    axes.axvline(IF_HZ / 1e6, color="C3", linestyle=":", linewidth=1)
    axes.annotate(f"5 MHz: HR3 {rejection:.1f} dBc", (IF_HZ / 1e6, h3_db[tone]), xytext=(12, -4),
                  textcoords="offset points", color="C3")
    axes.set_xlim(0, SPECTRUM_TOP_HZ / 1e6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential IF (dBV, peak)")
    axes.set_title(options.title or f"IF spectrum, last {WINDOW_S * 1e6:g} us of the plus and minus runs")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    save(figure, options, [folder])


# HR3 over the two codes with one search

def search_trace(params, seed, folder):
    result = subprocess.run(["bash", str(model_params.ROOT / "tools" / "model_trace.sh"), str(params), str(seed)],
                            cwd=model_params.ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (Path(folder) / "model_trace.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the search trace exited with {result.returncode}: {result.stderr.strip()}")
    path, final = [], None
    for line in result.stdout.splitlines():
        fields = line.split()
        try:
            if fields[0] == "trace" and len(fields) == 3:
                path.append((int(fields[1]), int(fields[2])))
            elif fields[0] == "final" and len(fields) == 5:
                final = (int(fields[1]), int(fields[2]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"garbled trace line: {line.strip()}") from None
    if not path or final is None:
        raise MeasureError("the search trace gave no measurement or no final codes")
    return path, final


def hr3_codes(options):
    folder = Path(options.work)
    folder.mkdir(parents=True, exist_ok=True)
    flo = model_params.read(options.params)["flo"]
    codes = [(c0, c90) for c0 in range(CODES) for c90 in range(CODES)]
    tones = model_params.evaluate(Path(options.params).resolve(), codes, folder / "map")
    grid = np.array([[model_params.rejection_db(tones[(c0, c90)]) for c0 in range(CODES)] for c90 in range(CODES)])
    path, final = search_trace(Path(options.params).resolve(), options.seed, folder / "trace")

    plt = pyplot()
    figure, (whole, near) = plt.subplots(1, 2, figsize=SIZE_IN, layout="constrained")
    low, high = np.floor(grid.min() / 5) * 5, min(np.ceil(grid.max() / 5) * 5, 90)
    trail = np.array(path)
    zoom = int(max(ZOOM, np.abs(trail - np.round(trail.mean(axis=0))).max() + 2))
    zoom = min(zoom, CODES // 2 - 1)
    centre = np.clip(np.round(trail.mean(axis=0)).astype(int), zoom, CODES - 1 - zoom)
    for axes, span in ((whole, (0, CODES - 1, 0, CODES - 1)),
                       (near, (centre[0] - zoom, centre[0] + zoom, centre[1] - zoom, centre[1] + zoom))):
        image = axes.imshow(grid, origin="lower", extent=(-0.5, CODES - 0.5, -0.5, CODES - 0.5), cmap="viridis",
                            vmin=low, vmax=high, aspect="equal")
        axes.set_xlim(span[0] - 0.5, span[1] + 0.5)
        axes.set_ylim(span[2] - 0.5, span[3] + 0.5)
        axes.plot(trail[:, 0], trail[:, 1], "-", color="white", linewidth=0.6, alpha=0.6)
        axes.plot(trail[:, 0], trail[:, 1], "o", color="white", markersize=3)
        axes.plot(*path[0], "s", color="C1", markersize=7)
        axes.plot(*final, "*", color="C3", markersize=12)
        axes.set_xlabel("c0")
        axes.set_ylabel("c90")
        axes.xaxis.get_major_locator().set_params(integer=True)
        axes.yaxis.get_major_locator().set_params(integer=True)
    near.contour(np.arange(CODES), np.arange(CODES), grid, levels=np.arange(low, high + 1, 5), colors="white",
                 linewidths=0.4, alpha=0.5)
    for order, (c0, c90) in enumerate(path, 1):
        near.annotate(str(order), (c0, c90), xytext=(3, 2 if order % 2 else -8), textcoords="offset points",
                      color="white", fontsize=6)
    whole.add_patch(plt.Rectangle((centre[0] - zoom - 0.5, centre[1] - zoom - 0.5), 2 * zoom + 1, 2 * zoom + 1,
                                  fill=False, edgecolor="white", linestyle="--", linewidth=0.8))
    figure.colorbar(image, ax=[whole, near], label="HR3 (dBc)", shrink=0.7)
    whole.set_title(f"start {path[0][0]}, {path[0][1]}: {grid[path[0][1], path[0][0]]:.1f} dBc", fontsize=9)
    near.set_title(f"{len(path)} measurements, result {final[0]}, {final[1]}: "
                   f"{grid[final[1], final[0]]:.1f} dBc", fontsize=9)
    figure.suptitle(options.title or f"HR3 of the model over both codes, fLO {flo / 1e6:g} MHz")
    save(figure, options, [options.params])


# HR3 over the mismatch seeds

def seed_lines(path):
    """HR3 after and before calibration from a search.log, every seed once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "seed":
            continue
        try:
            if len(fields) != 8:
                raise ValueError
            index = int(fields[1])
            values = [float(field) for field in fields[2:7]]
            int(fields[7])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled seed line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a figure is not finite")
        if index in rows:
            raise MeasureError(f"{path}:{number}: seed {index} reported twice")
        rows[index] = (values[2], values[4])
    if sorted(rows) != list(range(len(rows))) or len(rows) < 2:
        raise MeasureError(f"{path}: seeds are not 0 to N - 1 ({len(rows)} found)")
    table = np.array([rows[index] for index in range(len(rows))])
    return table[:, 0], table[:, 1]


def hr3_seeds(options):
    runs = []
    for entry in options.run:
        label, _, path = entry.partition("=")
        if not path:
            raise MeasureError(f"--run takes LABEL=FOLDER, not '{entry}'")
        after, before = seed_lines(Path(path) / "search.log")
        if len(after) != options.seeds:
            raise MeasureError(f"{path}/search.log: {len(after)} seeds, expected {options.seeds}")
        runs.append((label, after, before))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for position, (label, after, before) in enumerate(runs):
        share = np.arange(1, len(after) + 1) / len(after) * 100
        colour = f"C{position}"
        axes.step(np.sort(before), share, where="post", color=colour, linestyle="--", label=f"{label}, code 32")
        axes.step(np.sort(after), share, where="post", color=colour, label=f"{label}, calibrated")
    axes.axvline(HR3_CAL_DB, color="C3", linestyle=":", linewidth=1)
    axes.axhline(10, color="0.5", linestyle=":", linewidth=1)
    axes.annotate(f"{HR3_CAL_DB} dBc for 90% of seeds", (HR3_CAL_DB, 10), xytext=(4, 6),
                  textcoords="offset points", color="C3")
    axes.set_xlabel("HR3 (dBc)")
    axes.set_ylabel("Seeds at or below (%)")
    axes.set_ylim(0, 100)
    axes.set_title(options.title or f"HR3 of the model over {options.seeds} mismatch seeds")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, options, [entry.partition("=")[2] for entry in options.run])


# gain and HR3 against fLO

def transistor_points(paths):
    """conv_gain and hr3_nominal at tt from values.csv files, by fLO."""
    gain, hr3 = {}, {}
    for path in paths:
        try:
            lines = list(csv.reader(Path(path).read_text().splitlines()))
        except OSError as error:
            raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
        if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
            raise MeasureError(f"{path}: not a values.csv")
        for number, fields in enumerate(lines[1:], 2):
            if len(fields) != 5:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 5")
            name, where, field = fields[:3]
            words = where.split(",")[0].split()
            if name not in ("conv_gain", "hr3_nominal") or words[0] != "tt" or len(words) != 2:
                continue
            try:
                value = float(field)
                flo = float(words[1].removeprefix("flo="))
            except ValueError:
                raise MeasureError(f"{path}:{number}: garbled line") from None
            (gain if name == "conv_gain" else hr3)[flo] = value
    if not gain:
        raise MeasureError("no conv_gain value at tt in " + ", ".join(map(str, paths)))
    return gain, hr3


def gain_hr3_flo(options):
    gain_points, hr3_points = transistor_points(options.values)
    folder = Path(options.work)
    model_gain, model_hr3 = [], []
    for flo in options.flo:
        run = folder / f"flo_{flo / 1e6:g}"
        parameters = model_params.run_blocks(run, flo, options.header, options.netlist, options.vdd)
        # V_IF does not depend on the noise, so the file carries none and the
        # sweep saves a .noise run a point.
        parameters["noise_v"] = 0.0
        model_params.write(parameters, run / "params.txt", f"block parameters at fLO {flo:g} Hz; tools/plots.py")
        tones = model_params.evaluate(run / "params.txt", [(32, 32)], run / "model")[(32, 32)]
        model_gain.append(20 * math.log10(abs(tones[0])))
        model_hr3.append(model_params.rejection_db(tones))
        print(f"plots: fLO {flo / 1e6:g} MHz, model gain {model_gain[-1]:.2f} dB, HR3 {model_hr3[-1]:.2f} dBc")

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    megahertz = np.array(options.flo) / 1e6
    top.plot(megahertz, model_gain, "o-", color="C0", label="model, block parameters at tt")
    top.plot(np.array(sorted(gain_points)) / 1e6, [gain_points[f] for f in sorted(gain_points)], "D", color="C3",
             label="transistors, channel bench at tt")
    top.set_ylabel("Conversion gain (dB)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.plot(megahertz, model_hr3, "o-", color="C0", label="model, code 32")
    if hr3_points:
        bottom.plot(np.array(sorted(hr3_points)) / 1e6, [hr3_points[f] for f in sorted(hr3_points)], "D",
                    color="C3", label="transistors, code 32")
    bottom.set_ylabel("HR3 (dBc)")
    bottom.set_xlabel("fLO (MHz)")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=8)
    top.set_title(options.title or "Gain and HR3 at code 32 against fLO, tt")
    save(figure, options, [options.header, *options.values])


def parse(argv):
    parser = argparse.ArgumentParser(description="The datasheet's plots.")
    plots = parser.add_subparsers(dest="plot", required=True)

    one = plots.add_parser("if-spectrum", help="IF spectrum of the H3 response of one channel run pair")
    one.add_argument("run", help="channel run folder with plus.txt and minus.txt")
    one.set_defaults(action=if_spectrum)

    one = plots.add_parser("hr3-codes", help="HR3 of the model over both codes with one search's path")
    one.add_argument("params", help="model parameter file")
    one.add_argument("--seed", type=int, default=7, help="the model's noise seed for the search")
    one.add_argument("--work", default="build/plots/hr3_codes")
    one.set_defaults(action=hr3_codes)

    one = plots.add_parser("hr3-seeds", help="HR3 over the mismatch seeds before and after calibration")
    one.add_argument("--run", action="append", required=True, metavar="LABEL=FOLDER",
                     help="a model_cal run folder with search.log, e.g. '120 MHz=build/.../tt_flo_120000000.0'")
    one.add_argument("--seeds", type=int, default=SEEDS)
    one.set_defaults(action=hr3_seeds)

    one = plots.add_parser("gain-hr3-flo", help="gain and HR3 at code 32 against fLO, model and transistors")
    one.add_argument("--header", required=True, help="header.spice of a command bench's run folder at tt")
    one.add_argument("--netlist", required=True, help="cells.spice of the same folder")
    one.add_argument("--values", action="append", required=True, help="values.csv with conv_gain and hr3_nominal")
    one.add_argument("--vdd", type=float, default=1.8)
    one.add_argument("--flo", type=float, nargs="+", default=list(SWEEP_HZ))
    one.add_argument("--work", default="build/plots/gain_hr3_flo")
    one.set_defaults(action=gain_hr3_flo)

    for one in plots.choices.values():
        one.add_argument("-o", "--output", required=True, help="PNG file")
        one.add_argument("--title")
        one.add_argument("--source", help="the run, for the footer (default: the input paths)")
    options = parser.parse_args(argv)
    if options.plot == "gain-hr3-flo" and len(options.flo) > len(SWEEP_HZ):
        parser.error(f"at most {len(SWEEP_HZ)} fLO points")
    return options


def main(argv=None):
    options = parse(argv)
    try:
        options.action(options)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
