#!/usr/bin/env python3
"""HR3 and HR5 after calibration over 200 mismatch seeds: block parameters, their sigmas, the search on the model."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_params
from hr import MeasureError

SEEDS = 200
RANK = 21  # the 21st-lowest seed, so 90% lie at or above
# ngspice seeds of the short mismatch run, and the draw of the model's dies
MISMATCH_SEEDS = tuple(range(11, 21))
DRAW_SEED = 2026
NOISE_SEED = 7


def complex_names():
    """Complex entries of a parameter file, by their name without _re and _im."""
    names = model_params.parameter_names()
    return [name[:-3] for name in names if name.endswith("_re")]


def edge_names():
    return [name for name in model_params.parameter_names() if name.startswith("lo") and name != "lo0_rise"]


def value(parameters, name):
    return complex(parameters[f"{name}_re"], parameters[f"{name}_im"])


def deviations(nominal, sample):
    """One mismatch sample against the nominal die, as a vector: each complex
    entry as its relative change (real part the gain, imaginary part the
    phase in radians), each edge in seconds wrapped to the nearest period,
    and the IF offset in volts."""
    period = 1 / nominal["flo"]
    vector = []
    for name in complex_names():
        base = value(nominal, name)
        if base == 0:
            raise MeasureError(f"{name} is zero at the nominal die")
        change = value(sample, name) / base - 1
        vector += [change.real, change.imag]
    for name in edge_names():
        vector.append((sample[name] - nominal[name] + period / 2) % period - period / 2)
    vector.append(sample["offset_v"])
    return np.array(vector)


def labels():
    return ([f"{name}:{part}" for name in complex_names() for part in ("gain", "phase")] + edge_names()
            + ["offset_v"])


def sigmas(nominal, samples):
    """Sigma of every entry over the mismatch run. A sigma of zero means that
    no mismatch was drawn, which fails."""
    if len(samples) < 2:
        raise MeasureError("the mismatch run needs at least two samples")
    table = np.array([deviations(nominal, sample) for sample in samples])
    result = dict(zip(labels(), np.std(table, axis=0, ddof=1)))
    zero = sorted(key for key, sigma in result.items() if not sigma > 0)
    if zero:
        raise MeasureError(f"zero mismatch sigma for {len(zero)} entries ({', '.join(zero[:4])}"
                           f"{', ...' if len(zero) > 4 else ''}): the mismatch run drew no mismatch")
    return result, table


def draw(nominal, table, index):
    """One die of the model, from the covariance of the mismatch run: a sum of
    the run's centred samples with independent normal weights, seeded by the
    die's index. Every entry keeps its sigma and its correlation with the
    others (a common bias shift moves all three paths together), within the
    span of the run's samples."""
    generator = np.random.default_rng([DRAW_SEED, index])
    centred = table - table.mean(axis=0)
    shift = generator.standard_normal(len(table)) @ centred / math.sqrt(len(table) - 1)
    period = 1 / nominal["flo"]
    die = dict(nominal)
    position = 0
    for name in complex_names():
        moved = value(nominal, name) * (1 + shift[position] + 1j * shift[position + 1])
        die[f"{name}_re"], die[f"{name}_im"] = moved.real, moved.imag
        position += 2
    for name in edge_names():
        die[name] = (nominal[name] + shift[position]) % period
        position += 1
    die["offset_v"] = shift[position]
    return die


def seed_table(lines, count, keyword="seed"):
    """The search bench's lines 'KEYWORD INDEX C0 C90 HR3 HR5 NOMINAL MEASUREMENTS' as a table in seed order.
    Lines under another keyword are not read, so a run in the other mode reports no seed."""
    rows = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != keyword:
            continue
        if len(fields) != 8:
            raise MeasureError(f"garbled {keyword} line: {line.strip()}")
        try:
            index = int(fields[1])
            numbers = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError(f"garbled {keyword} line: {line.strip()}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"{keyword} {index}: a figure is not finite")
        if index in rows:
            raise MeasureError(f"{keyword} {index} reported twice")
        rows[index] = numbers
    if sorted(rows) != list(range(count)):
        raise MeasureError(f"{len(rows)} of {count} seeds reported ({keyword} lines)")
    return np.array([rows[index] for index in range(count)])


def rank(count):
    return RANK - 1 if count >= RANK else 0


def percentile_figures(lines, count):
    """Figures of the HR3 mode, from the lines 'seed INDEX C0 C90 HR3 HR5 HR3_NOMINAL MEASUREMENTS'."""
    table = seed_table(lines, count)
    hr3, hr5, before, measurements = table[:, 2], table[:, 3], table[:, 4], table[:, 5]
    low = rank(count)
    return [
        ("hr3_p10_db", float(np.sort(hr3)[low])),
        ("hr5_p10_db", float(np.sort(hr5)[low])),
        ("hr3_median_db", float(np.median(hr3))),
        ("hr3_worst_db", float(hr3.min())),
        ("hr5_median_db", float(np.median(hr5))),
        ("hr5_worst_db", float(hr5.min())),
        ("hr3_before_p10_db", float(np.sort(before)[low])),
        ("hr3_before_median_db", float(np.median(before))),
        ("measurements_max", float(measurements.max())),
    ]


def hr5_mode_figures(lines, count):
    """Figures of the HR5 mode, from the lines 'seed_hr5 INDEX C0 C90 HR3 HR5 HR5_NOMINAL MEASUREMENTS'."""
    table = seed_table(lines, count, "seed_hr5")
    hr3, hr5, before, measurements = table[:, 2], table[:, 3], table[:, 4], table[:, 5]
    low = rank(count)
    return [
        ("hr5_mode_p10_db", float(np.sort(hr5)[low])),
        ("hr3_hr5_mode_p10_db", float(np.sort(hr3)[low])),
        ("hr5_mode_median_db", float(np.median(hr5))),
        ("hr5_mode_worst_db", float(hr5.min())),
        ("hr3_hr5_mode_median_db", float(np.median(hr3))),
        ("hr5_mode_before_p10_db", float(np.sort(before)[low])),
        ("hr5_mode_measurements_max", float(measurements.max())),
    ]


def search(files, folder, seed, hr5=False):
    """The calibration logic's search on the model, one die a file, in the HR3 or the HR5 mode."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    listing = Path(folder) / "dies.txt"
    listing.write_text("\n".join(str(path) for path in files) + "\n")
    script = model_params.ROOT / "tools" / "model_cal_tb.sh"
    result = subprocess.run(["bash", str(script), f"+list={listing}", f"+seed={seed}", f"+hr5={int(hr5)}"],
                            cwd=model_params.ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (Path(folder) / "search.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the search bench exited with {result.returncode}")
    return result.stdout.splitlines()


def main(argv=None):
    parser = argparse.ArgumentParser(description="HR3 and HR5 after calibration over mismatch seeds, on the model.")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    options = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, flo = model_params.environment()
        nominal = model_params.run_blocks(folder / "nominal", flo, header, netlist, vdd)
        nominal["noise_v"] = model_params.run_noise(folder / "noise", flo, header, netlist)
        model_params.write(nominal, folder / "nominal.txt", "nominal die from benches/model_params.sp; tools/model_cal.py")
        samples = [model_params.run_blocks(folder / f"mismatch_{seed}", flo, header, netlist, vdd, seed=seed)
                   for seed in MISMATCH_SEEDS]
        spread, table = sigmas(nominal, samples)
        with open(folder / "sigmas.txt", "w") as listing:
            for key, sigma in spread.items():
                listing.write(f"{key} {sigma:.6g}\n")

        dies = folder / "dies"
        dies.mkdir(exist_ok=True)
        files = []
        for index in range(options.seeds):
            path = dies / f"die_{index:03d}.txt"
            model_params.write(draw(nominal, table, index), path,
                               f"model die {index}, drawn from the covariance of {len(samples)} mismatch runs;"
                               f" written by tools/model_cal.py")
            files.append(path)
        values = percentile_figures(search(files, folder, NOISE_SEED), options.seeds)
        # the same dies again, searched on the 5 fLO tone
        values += hr5_mode_figures(search(files, folder / "hr5_mode", NOISE_SEED, hr5=True), options.seeds)
    except MeasureError as error:
        print(f"model_cal: {error}", file=sys.stderr)
        return 1

    # the sigmas behind the draw, for the log
    for group, keys in (("path_gain_h3_pct", [f"g_{p}_h3:gain" for p in "abc"]),
                        ("path_phase_h3_deg", [f"g_{p}_h3:phase" for p in "abc"])):
        scale = 100 if group.endswith("pct") else 180 / math.pi
        print(f"sigma_{group} = {max(spread[key] for key in keys) * scale:.4g}")
    column = {label: position for position, label in enumerate(labels())}
    for path in "bc":
        relative = table[:, column[f"g_{path}_h3:gain"]] - table[:, column["g_a_h3:gain"]]
        print(f"sigma_path_{path}_against_a_h3_pct = {np.std(relative, ddof=1) * 100:.4g}")
    print(f"sigma_edge_ps = {max(spread[name] for name in edge_names()) * 1e12:.4g}")
    print(f"sigma_offset_mv = {spread['offset_v'] * 1e3:.4g}")
    print(f"noise_uv = {nominal['noise_v'] * 1e6:.4g}")
    for name, figure in values:
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
