#!/usr/bin/env python3
"""Behavioural model parameters of one die, from the block benches through ngspice."""

import math
import os
import re
import subprocess
from pathlib import Path

from hr import MeasureError, column, read_table, time_column
from trim_reach import lo_edges, read_figures

ROOT = Path(__file__).resolve().parent.parent
PATHS = "abc"
TRIMMED = "ac"
BITS = range(6)
HARMONICS = (1, 3, 5)
TONE_V = 0.1


def parameter_names():
    """Every entry of a parameter file, in the order it is written."""
    names = ["flo"]
    for path in PATHS:
        for k in HARMONICS:
            names += [f"g_{path}_h{k}_re", f"g_{path}_h{k}_im"]
    for path in TRIMMED:
        for bit in BITS:
            for k in HARMONICS:
                names += [f"s_{path}_b{bit}_h{k}_re", f"s_{path}_b{bit}_h{k}_im"]
    for line in range(8):
        names += [f"lo{line}_rise", f"lo{line}_fall"]
    for path in PATHS:
        for q in (1, 3):
            for side in "pm":
                names += [f"y_{path}_h{q}_{side}_re", f"y_{path}_h{q}_{side}_im"]
    names += ["zx_h0_re", "zx_h0_im"]
    for m in (2, 4):
        for side in "pm":
            names += [f"zx_h{m}_{side}_re", f"zx_h{m}_{side}_im"]
    names += ["zt_re", "zt_im", "tone_v", "offset_v", "noise_v"]
    return names


def compose(body, header, netlist, flo, seed=None, overrides=None):
    """A deck from a bench body: the corner's header, mismatch on if a seed is
    given, the leaf cells, then the body with its own includes made absolute.
    ngspice keeps the first seed option it reads, and the header carries one,
    so our seed goes ahead of the header; the switch is a .param, of which
    the last one counts."""
    lines = [f"* {body.name} at fLO {flo:g} Hz" + ("" if seed is None else f", mismatch seed {seed}")]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".include {header}")
    if seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    lines.append(f".include {netlist}")
    for line in body.read_text().splitlines()[1:]:
        if line.startswith(".include cells/"):
            line = f".include {ROOT / line.split()[1]}"
        else:
            match = re.match(r"^\.param\s+(\w+)\s*=", line)
            settings = dict(overrides or {}, flo=flo)
            if match and match.group(1) in settings:
                line = f".param {match.group(1)} = {settings[match.group(1)]:.9g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def spice_init():
    """The sign-off's own ngspice settings where it gives them, on one thread.
    ngspice reads the run folder's .spiceinit ahead of SPICE_USERINIT_DIR, so
    a folder file without them would parse the kit's models in another mode
    and several times slower than the sign-off's own runs."""
    lines = []
    shared = os.environ.get("SPICE_USERINIT_DIR")
    if shared:
        path = Path(shared) / ".spiceinit"
        if not path.is_file():
            raise MeasureError(f"SPICE_USERINIT_DIR is set but {path} is missing")
        lines = path.read_text().splitlines()
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def simulate(deck, folder):
    """Runs ngspice on one thread in its own folder; an error fails the run.
    A command bench is one job to the sign-off, so its runs go one at a time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice_init())
    with open(folder / "run.log", "w") as log:
        # Line-buffered, so that a note on stderr cannot split a printed figure.
        status = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"{folder}: ngspice exited with {status}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise MeasureError(f"{folder}: ngspice: {line.strip()}")
    return folder / "run.log"


def printed(run_log):
    """Every 'name = number' line that a deck printed, each name once."""
    return read_figures(run_log)


def need(values, name, source):
    if name not in values:
        raise MeasureError(f"{source}: no value for {name}")
    return values[name]


def block_parameters(run_log, edge_table, vdd):
    """The model's parameters from one run of benches/model_params.sp."""
    values = printed(run_log)
    flo = need(values, "flo", run_log)
    if not flo > 0:
        raise MeasureError(f"{run_log}: fLO of {flo:g} Hz")
    result = {"flo": flo}
    for path in PATHS:
        for k in HARMONICS:
            for part in ("re", "im"):
                result[f"g_{path}_h{k}_{part}"] = need(values, f"g32_{path}_h{k}_{part}", run_log)

    # bits 0 to 4 are set from code 32; bit 5 is cleared
    for path in TRIMMED:
        for bit in BITS:
            for k in HARMONICS:
                for part in ("re", "im"):
                    nominal = result[f"g_{path}_h{k}_{part}"]
                    changed = need(values, f"g{bit}_{path}_h{k}_{part}", run_log)
                    step = nominal - changed if bit == 5 else changed - nominal
                    result[f"s_{path}_b{bit}_h{k}_{part}"] = step

    names, data = read_table(edge_table)
    period = 1 / flo
    try:
        t = time_column(names, data)
        lines = [column(names, data, f"v(lo{k})") for k in range(8)]
        edges = lo_edges(t, lines, vdd / 2, period)
    except MeasureError as error:
        raise MeasureError(f"{edge_table}: {error}") from None
    start = edges[0][0]
    for line, (rise, fall) in enumerate(edges):
        result[f"lo{line}_rise"] = (rise - start) % period
        result[f"lo{line}_fall"] = (fall - start) % period

    for path in PATHS:
        for q in (1, 3):
            for side in "pm":
                for part in ("re", "im"):
                    name = f"y_{path}_h{q}_{side}_{part}"
                    result[name] = need(values, name, run_log)
    for name in ["zx_h0_re", "zx_h0_im", "zt_re", "zt_im"] + [
            f"zx_h{m}_{side}_{part}" for m in (2, 4) for side in "pm" for part in ("re", "im")]:
        result[name] = need(values, name, run_log)
    result["tone_v"] = TONE_V
    result["offset_v"] = need(values, "offset_v", run_log)
    return result


def write(parameters, path, note):
    """A parameter file for the model, every entry once, in a fixed order."""
    names = parameter_names()
    missing = [name for name in names if name not in parameters]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in note.splitlines()]
    lines += [f"{name} {parameters[name]:.12g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """A parameter file back, refusing a missing, repeated or garbled entry."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value'")
        name, field = fields
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} = '{field}' is not a number") from None
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        values[name] = value
    missing = [name for name in parameter_names() if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def run_blocks(folder, flo, header, netlist, vdd, seed=None):
    """One die's parameters: benches/model_params.sp in its own folder."""
    deck = compose(ROOT / "benches" / "model_params.sp", header, netlist, flo, seed)
    run_log = simulate(deck, folder)
    return block_parameters(run_log, Path(folder) / "lo_edges.txt", vdd)


def run_noise(folder, flo, header, netlist):
    """The IF noise estimate at the ADC input from .noise (benches/if_noise.sp)."""
    deck = compose(ROOT / "benches" / "if_noise.sp", header, netlist, flo)
    values = printed(simulate(deck, folder))
    noise = need(values, "noise_v", Path(folder) / "run.log")
    if not noise > 0:
        raise MeasureError(f"{folder}: IF noise of {noise:g} V")
    return noise


def environment():
    """The corner that signoff gives a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run this as a signoff command bench") from None
    except ValueError:
        raise MeasureError("SIGNOFF_VDD is not a number") from None
    flo = float(os.environ.get("SIGNOFF_FLO", "120e6"))
    return header, netlist, folder, vdd, flo


def evaluate(parameter_file, codes, folder):
    """V_IF of the model at K = 1, 3 and 5 for each code pair, from tools/model_eval.sh."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "codes.txt"
    listing.write_text("".join(f"{c0} {c90}\n" for c0, c90 in codes))
    result = subprocess.run(["bash", str(ROOT / "tools" / "model_eval.sh"), str(Path(parameter_file).resolve()), str(listing.resolve())],
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "model_eval.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model bench exited with {result.returncode}")
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] != "eval":
            continue
        if len(fields) != 9:
            raise MeasureError(f"garbled model line: {line.strip()}")
        try:
            code = (int(fields[1]), int(fields[2]))
            numbers = [float(field) for field in fields[3:]]
        except ValueError:
            raise MeasureError(f"garbled model line: {line.strip()}") from None
        found[code] = tuple(complex(numbers[i], numbers[i + 1]) for i in (0, 2, 4))
    missing = [code for code in codes if tuple(code) not in found]
    if missing:
        raise MeasureError(f"the model gave no value for codes {missing}")
    return found


def rejection_db(tones, harmonic=3):
    """HR of harmonic 3 or 5 from the model's (V_IF[1], V_IF[3], V_IF[5])."""
    fund, third, fifth = tones
    other = third if harmonic == 3 else fifth
    if other == 0 or fund == 0:
        raise MeasureError("a model tone is exactly zero")
    return 20 * math.log10(abs(fund) / abs(other))
