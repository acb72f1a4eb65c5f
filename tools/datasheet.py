#!/usr/bin/env python3
"""Writes doc/datasheet.md from the sign-off run's tables, the limits and the pending list."""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/druhm.toml", "signoff/druhm_gm_core.toml")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
WHOLE_UNITS = {"cycles", "failures", "outputs", "violations"}

# The condition of the start-up run: it begins at its operating point, where
# the bench's bias current already flows before the supply ramps.
STARTUP = "from a 20 ns supply ramp, bias current flowing before the ramp, fLO 40 MHz"

# short names of the rows; the tables follow the order of the configurations
LABELS = {
    "hr3_nominal_tt": "HR3 before calibration, code 32, fLO 120 MHz, typical",
    "hr3_nominal": "HR3 before calibration, code 32, fLO 120 MHz",
    "hr3_cal": "HR3 after calibration, 200 mismatch seeds, 90% of seeds",
    "hr3_seed": "HR3 after calibration, fixed mismatch seeds, at the codes of the model's search, typical",
    "conv_gain": "Conversion gain, source EMF to differential IF, fLO 40 and 120 MHz",
    "idd": "Supply current, fLO 120 MHz, typical",
    "startup": f"Start-up {STARTUP}",
    "startup_tt": f"Start-up at typical, the planted start-up fault's row: {STARTUP}",
    "opamp_pm": "Op-amp differential loop phase margin",
    "cmfb_pm": "CMFB loop phase margin",
    "lo_start": "Divider start, cycles to the legal 8-phase cycle, 16 states",
    "model_err": "Model against transistors, largest HR3 difference over three codes",
    "model_codes_low": "The three compared codes, lowest HR3 on transistors",
    "model_codes_high": "The three compared codes, highest HR3 on transistors",
    "model_null": "Model test, calibrated gain ratio nulls H3 for phase errors in both orders",
    "cal_bench": "Calibration logic bench around the model, failed checks",
    "cal_reset": "Calibration logic reset test, unknown outputs after reset",
    "flow_violations": "Calibration logic flow, routing DRC and antenna violations",
    "flow_setup_slack": "Calibration logic flow, worst setup slack, 5% derate",
    "flow_hold_slack": "Calibration logic flow, worst hold slack, 5% derate",
    "gm_bias_pm": "Transconductor self-bias loop phase margin",
    "trim_carry_min": "Trim carry, smallest in-phase step at 3 fLO",
    "trim_carry_max": "Trim carry, largest in-phase step at 3 fLO",
    "trim_quad": "Trim carry, largest quadrature part at 3 fLO",
    "trim_reach": "Trim reach, null codes from the nearer end, no mismatch",
    "trim_reach_mc": "Trim reach, every one of 30 mismatch seeds",
    "core_gain_match": "Drawn core, gain per unit of paths B and C against A at 3 fLO",
    "core_phase_match": "Drawn core, phase of paths B and C against A at 3 fLO",
    "hr5_cal": "HR5 after HR3-optimised calibration, 200 mismatch seeds, 90% of seeds",
    "hr5_mode_cal": "HR5 after calibration in the HR5 mode, 200 mismatch seeds, 90% of seeds",
    "path_gain_match": "Path gain per unit against path A, at fLO and 3 fLO",
    "path_phase_match": "Path phase against path A, at fLO and 3 fLO",
    "unit_rout": "Unit output resistance at 2 fLO + IF",
    "lo_path_skew": "LO skew at the mixer gates",
    "lo_edge": "Slowest LO edge at the mixer gates, 10 to 90%",
}

# Rows that differ only in an edge, a path or a bit are shown as one line,
# with the member that holds the worst value named where it is.
GROUPS = [
    (r"lo(\d)_(rise|fall)_sigma", "LO edge against lo0's rise, sigma of 30 seeds", "lo{0} {1}"),
    (r"path_([bc])_gain_h3_sigma", "Path gain per unit against path A at 3 fLO, sigma of 30 seeds", "path {0}"),
    (r"path_([bc])_phase_h3_sigma", "Path phase against path A at 3 fLO, sigma of 30 seeds", "path {0}"),
    (r"path_([bc])_gain_h1_sigma", "Path gain per unit against path A at fLO, sigma of 30 seeds", "path {0}"),
    (r"path_([bc])_phase_h1_sigma", "Path phase against path A at fLO, sigma of 30 seeds", "path {0}"),
    (r"path_([bc])_gain_h5_sigma", "Path gain per unit against path A at 5 fLO, sigma of 30 seeds", "path {0}"),
    (r"path_([bc])_phase_h5_sigma", "Path phase against path A at 5 fLO, sigma of 30 seeds", "path {0}"),
    (r"quad_([bc])_skew_sigma", "Quad timing against quad A at 3 fLO, sigma of 30 seeds", "quad {0}"),
    (r"trim_bit(\d)_([ac])_sigma", "Trim bit in-phase step at 3 fLO, sigma of 30 seeds", "bit {0} of {1}"),
    (r"trim_bit(\d)_([ac])_quad_sigma", "Trim bit quadrature part at 3 fLO, sigma of 30 seeds", "bit {0} of {1}"),
    (r"trim_carry31_([ac])_sigma", "Trim carry from 31 to 32, in phase at 3 fLO, sigma of 30 seeds", "path {0}"),
]

# where each bench's figures come from
SOURCES = {
    "model_cal": "model",
    "model_null": "model",
    "model_agree": "model and schematic with the extracted core",
    "cal_bench": "logic",
    "cal_reset": "logic",
    "cal_flow": "logic",
}
NETLISTS = {"schematic": "schematic with the extracted core", "layout": "extracted layout"}
KIND_NETLISTS = {"models": "schematic", "analog": "layout"}

PLOTS = [
    ("if_spectrum.png", "IF spectrum of the H3 response at tt, fLO 120 MHz, from the channel bench's run pair"),
    ("hr3_codes.png", "HR3 of the model over both trim codes, with the path of one search"),
    ("hr3_seeds.png", "HR3 of the model over 200 mismatch seeds at code 32 and after calibration, fLO 40 and 120 MHz"),
    ("gain_hr3_flo.png", "Conversion gain and HR3 at code 32 against fLO, model at tt with the transistor points"),
    ("druhm_gm_core.png", "The drawn transconductor core"),
]


class DatasheetError(Exception):
    pass


# configurations

def load_config(path, root):
    """Rows and corners of one configuration with its included files."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows, corners, kind = [], [], data.get("kind")
    include = data.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            more_rows, more_corners, _ = load_config(root / name, root)
            rows += more_rows
            corners += more_corners
            kind = kind or tomllib.loads((root / name).read_text()).get("kind")
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row without a name or figure")
        rows.append(dict(entry, netlist=KIND_NETLISTS.get(kind, "")))
    corners += data.get("corner", [])
    return rows, corners, data.get("name", path.stem)


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return with_unit(f"{bound(low)} to {bound(high)}", unit)
    if low is not None:
        return "at least " + with_unit(bound(low), unit)
    if high is not None:
        return "at most " + with_unit(bound(high), unit)
    return "none"


def margin(row, value):
    """Distance inside the limit, negative outside, as signoff reckons it."""
    bars = [value - row["min"]] if row.get("min") is not None else []
    bars += [row["max"] - value] if row.get("max") is not None else []
    return min(bars, default=0.0)


# run tables

def read_values(path, known):
    """values.csv of one run: {row: [(value, where, netlist)]}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(COLUMNS)}")
    found = {}
    for line, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{path}:{line}: {len(fields)} fields, expected {len(COLUMNS)}")
        name, where, field, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{path}:{line}: row '{name}' is in no configuration")
        try:
            value = float(field)
        except ValueError:
            raise DatasheetError(f"{path}:{line}: value '{field}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line}: value '{field}' is not finite")
        if unit != known[name].get("unit", ""):
            raise DatasheetError(f"{path}:{line}: unit '{unit}' of {name}, expected '{known[name].get('unit', '')}'")
        if not where.strip():
            raise DatasheetError(f"{path}:{line}: no corner given")
        found.setdefault(name, []).append((value, where, netlist))
    return found


def read_pending(path):
    """Keys and reasons of the pending list."""
    entries = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror or error})") from None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(entries, config, row):
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return ""


def printed(folder):
    """The 'name = number' lines of one run folder's logs."""
    found = {}
    for log in ("command.log", "post.log", "run.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found.setdefault(match.group(1), value)
    return found


def run_folders(spec, bench):
    """Run folders of one bench, by corner, fLO and sample."""
    folders = []
    for folder in sorted(Path(spec, bench).glob("*")):
        match = re.fullmatch(r"(\w+?)_flo_([\d.e+-]+)(?:_sample_(\d+))?", folder.name)
        if folder.is_dir() and match:
            folders.append((match.group(1), float(match.group(2)), int(match.group(3) or 0), folder))
    return sorted(folders, key=lambda entry: (entry[0] != "tt", entry[0], entry[1], entry[2]))


# formatting

def number(value, unit=""):
    """Three significant digits, at most one decimal from 10 up, whole numbers as such."""
    magnitude = abs(value)
    if unit in WHOLE_UNITS or float(value).is_integer() or magnitude >= 1000:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def bound(value):
    return f"{value:g}"


def with_unit(text, unit):
    return text + unit if unit == "%" else f"{text} {unit}".strip()


def where_text(where):
    """'tt flo=120000000.0 sample 3, sigma of 30 samples' as 'tt, 120 MHz, seed 3'."""
    head = where.split(",")[0].split()
    words = [head[0]]
    position = 1
    while position < len(head):
        token = head[position]
        if token == "sample" and position + 1 < len(head):
            words.append(f"seed {head[position + 1]}")
            position += 2
            continue
        name, _, field = token.partition("=")
        try:
            value = float(field)
        except ValueError:
            words.append(token)
        else:
            words.append(f"{value / 1e6:g} MHz" if name == "flo" else f"{name} {value:g}")
        position += 1
    return ", ".join(words)


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


# rows and groups

def grouped(rows):
    """Rows in order, those of a group as one entry: (label, [(member, row)])."""
    entries, seen = [], {}
    for row in rows:
        for pattern, label, member in GROUPS:
            match = re.fullmatch(pattern, row["name"])
            if match:
                key = (label, row.get("min"), row.get("max"), row.get("unit"))
                if key not in seen:
                    seen[key] = (label, [])
                    entries.append(seen[key])
                seen[key][1].append((member.format(*[part.upper() if len(part) == 1 and part.isalpha() else part
                                                     for part in match.groups()]), row))
                break
        else:
            entries.append((LABELS.get(row["name"], row.get("about", row["name"])), [("", row)]))
    return entries


def source(row, netlist=None):
    bench = row["figure"].split(".")[0]
    netlist = netlist or row["netlist"]
    return SOURCES.get(bench) or NETLISTS.get(netlist, netlist)


def result_line(label, members, values, config_of, pending):
    """One table line and, for a row that is not met, its note."""
    first = members[0][1]
    found = [(value, where, netlist, member, row) for member, row in members
             for value, where, netlist in values.get(row["name"], [])]
    missing = [row["name"] for _, row in members if row["name"] not in values]
    limit = limit_text(first)
    if len(members) > 1:
        label = f"{label} ({len(members)} rows)"
    if missing:
        reasons = {pending_reason(pending, config_of[name], name) for name in missing} - {""}
        note = f"{label}: not measured in this run ({', '.join(missing)})" + (
            f". Pending: {'; '.join(sorted(reasons))}." if reasons else ", and not on the pending list.")
        return [label, limit, "not measured", "", "", source(first)], note
    worst = min(found, key=lambda entry: margin(entry[4], entry[0]))
    unit = first.get("unit", "")
    numbers = [entry[0] for entry in found]
    spread = number(min(numbers), unit) if min(numbers) == max(numbers) else \
        f"{number(min(numbers), unit)} to {number(max(numbers), unit)}"
    where = where_text(worst[1]) if not worst[3] else f"{worst[3]}, {where_text(worst[1])}"
    value = with_unit(number(worst[0], unit), unit)
    note = ""
    outside = [entry for entry in found if margin(entry[4], entry[0]) < 0]
    if outside:
        names = sorted({entry[4]["name"] for entry in outside})
        reasons = {pending_reason(pending, config_of[name], name) for name in names} - {""}
        note = f"{label}: missed at {len(outside)} of {len(found)} points, worst {value} at {where}" + (
            f". Pending: {'; '.join(sorted(reasons))}." if reasons else ", and not on the pending list.")
        value = f"missed, {value}"
    netlists = sorted({source(entry[4], entry[2]) for entry in found})
    return [label, limit, value, spread, where, ", ".join(netlists)], note


# sections

def electrical(rows, values, config_of, pending, run_name, sources):
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    header = ["Row", "Limit", "Worst", "Range", "Where worst", "Netlist"]
    lines, notes = [], []
    for label, members in grouped(binding):
        line, note = result_line(label, members, values, config_of, pending)
        lines.append(line)
        if note:
            notes.append(note)
    text = [f"Figures from {run_name}, read from {' and '.join(f'`{path}`' for path in sources)}. "
            "HR3 and gain are taken at 5 MHz IF with 20 mV peak differential EMF from the 100 ohm source, "
            "at trim code 32 and without mismatch unless a row says otherwise. "
            "For a lower limit the worst value is the smallest, and for an upper limit the largest.",
            "", table(header, lines)]
    if notes:
        text += ["", "Rows not met in this run:", ""] + [f"- {note}" for note in notes]
    stretch_lines = []
    for label, members in grouped(stretch):
        line, _ = result_line(label, members, values, config_of, pending)
        stretch_lines.append(line[:5])
    if stretch_lines:
        text += ["", "### Stretch rows", "",
                 "These rows are printed by the sign-off and gate nothing.", "",
                 table(header[:5], stretch_lines)]
    return "\n".join(text)


def corners_table(corners):
    lines = []
    for corner in corners:
        passives = {"high": "high R and C", "low": "low R and C"}.get(corner.get("res"), "typical R and C")
        lines.append([corner["name"], corner.get("process", ""), f"{number(corner['vdd'])} V",
                      f"{number(corner['temp'])} C", passives])
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


def model_cal_lines(spec, names, gaps):
    """One line of model_cal's figures a corner and fLO."""
    lines = []
    for corner, flo, _, folder in run_folders(spec, "model_cal"):
        figures = printed(folder)
        if lacking(figures, names, folder, gaps):
            continue
        lines.append([corner, f"{flo / 1e6:g} MHz"] + [number(figures[name]) for name in names])
    return lines


def calibration_results(spec):
    """Tables of the model's search, the model's agreement and the calibrated seeds, where the run has them."""
    text, gaps = [], []

    lines = model_cal_lines(spec, ["hr3_before_p10_db", "hr3_before_median_db", "hr3_p10_db", "hr3_median_db",
                                   "hr3_worst_db", "hr5_p10_db", "measurements_max"], gaps)
    if lines:
        text += ["### Calibration on the model", "",
                 "HR3 in dBc over 200 mismatch seeds at code 32 and after the search, from model_cal in the same "
                 "run. The 10% point is the 21st-lowest seed.", "",
                 table(["Corner", "fLO", "Before, 10%", "Before, median", "After, 10%", "After, median",
                        "After, worst", "HR5 after, 10%", "Most measurements"], lines)]

    lines = model_cal_lines(spec, ["hr5_mode_before_p10_db", "hr5_mode_p10_db", "hr5_mode_median_db",
                                   "hr5_mode_worst_db", "hr3_hr5_mode_p10_db", "hr3_hr5_mode_median_db",
                                   "hr5_mode_measurements_max"], gaps)
    if lines:
        text += ["", "### Calibration in the HR5 mode", "",
                 "HR5 and HR3 in dBc over the same 200 seeds when the search runs on the tone at 5 fLO + 5 MHz,"
                 " from model_cal in the same run. HR5 before is at code 32.", "",
                 table(["Corner", "fLO", "HR5 before, 10%", "HR5 after, 10%", "HR5 after, median",
                        "HR5 after, worst", "HR3 after, 10%", "HR3 after, median", "Most measurements"], lines)]

    lines = []
    for corner, flo, _, folder in run_folders(spec, "model_agree"):
        figures = printed(folder)
        pairs = [re.fullmatch(r"hr3_transistor_(\w+)_db", name) for name in sorted(figures)]
        tags = [match.group(1) for match in pairs if match]
        if not tags:
            gaps.append(f"`{folder}` printed no hr3_transistor figure")
        for tag in tags:
            if lacking(figures, [f"hr3_model_{tag}_db"], folder, gaps):
                continue
            measured, predicted = figures[f"hr3_transistor_{tag}_db"], figures[f"hr3_model_{tag}_db"]
            lines.append([f"{corner}, {flo / 1e6:g} MHz", tag.replace("_", ", "), number(measured),
                          number(predicted), number(predicted - measured)])
    if lines:
        text += ["", "### Model against transistors", "",
                 "HR3 in dBc at the three compared codes without mismatch, from model_agree in the same run.", "",
                 table(["Corner", "Codes", "Transistors", "Model", "Difference (dB)"], lines)]

    lines = []
    for corner, flo, sample, folder in run_folders(spec, "seed_cal"):
        figures = printed(folder)
        if lacking(figures, ["c0", "c90", "hr3_db", "hr3_model_db"], folder, gaps):
            continue
        lines.append([f"{corner}, {flo / 1e6:g} MHz", str(sample), f"{figures['c0']:.0f}", f"{figures['c90']:.0f}",
                      number(figures["hr3_model_db"]), number(figures["hr3_db"])])
    if lines:
        text += ["", "### Calibrated seeds on transistors", "",
                 "HR3 in dBc of fixed mismatch seeds at the codes that the model's search picks, from seed_cal in "
                 "the same run.", "",
                 table(["Corner", "Seed", "c0", "c90", "Model", "Transistors"], lines)]

    if gaps:
        text += ["", "Run folders without their figures:", ""] + [f"- {gap}." for gap in gaps]
    return "\n".join(text).strip()


def lacking(figures, names, folder, gaps):
    missing = [name for name in names if name not in figures]
    if missing:
        gaps.append(f"`{folder}` printed no {', '.join(missing)}")
    return bool(missing)


def areas(signoff, names):
    """Cell areas that the layout checks of the run recorded in report.json."""
    lines = []
    for name in names:
        path = Path(signoff) / name / "report.json"
        if not path.is_file():
            continue
        try:
            figures = json.loads(path.read_text()).get("figures", {})
        except (json.JSONDecodeError, AttributeError):
            raise DatasheetError(f"{path}: not a sign-off report") from None
        for figure, value in sorted(figures.items()):
            if figure.endswith(".area_um2") and isinstance(value, (int, float)):
                cell = figure.removesuffix(".area_um2")
                lines.append(f"The layout of `{cell}` covers {value:.0f} um2, as recorded by the run below.")
    return " ".join(lines) or "No layout area is recorded by the run below."


def plots(folder):
    lines = [f"- `{name}`: {caption}." for name, caption in PLOTS if (folder / name).is_file()]
    if not lines:
        return "No plot has been made yet."
    return "\n".join(["The plots are in `doc/`, each with the run of its data named in its footer.", ""] + lines)


def diagram(readme):
    match = re.search(r"^```\n(.*?)^```", Path(readme).read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{readme}: no block diagram")
    return f"```\n{match.group(1)}```"


def build(signoff, configs, pending_path, run_name, template, readme, plot_folder):
    rows, corners, config_of, values, sources, names = [], [], {}, {}, [], []
    for config in configs:
        config_rows, config_corners, name = load_config(config, ROOT)
        spec = Path(signoff) / name / "spec"
        path = spec / "values.csv"
        known = {row["name"]: row for row in config_rows}
        found = read_values(path, known)
        for row in config_rows:
            if row["name"] in config_of:
                continue
            config_of[row["name"]] = name
            rows.append(row)
        values.update(found)
        corners += [corner for corner in config_corners if corner["name"] not in [c["name"] for c in corners]]
        sources.append(path)
        names.append(name)
    pending = read_pending(pending_path)
    first_spec = Path(signoff) / load_config(configs[0], ROOT)[2] / "spec"

    parts = {
        "diagram": diagram(readme),
        "corners": corners_table(corners),
        "electrical": electrical(rows, values, config_of, pending, run_name, sources),
        "area": areas(signoff, names),
        "calibration_results": calibration_results(first_spec),
        "plots": plots(plot_folder),
    }
    text = Path(template).read_text()
    for key, part in parts.items():
        text = text.replace(f"@{key}@", part)
    left = re.findall(r"@\w+@", text)
    if left:
        raise DatasheetError(f"{template}: unknown placeholders {', '.join(left)}")
    text = re.sub(r"\n{3,}", "\n\n", text)
    banner = f"<!-- Generated by tools/datasheet.py from {signoff}; edit {template} or the generator instead. -->"
    return banner + "\n" + text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet from a sign-off run.")
    parser.add_argument("--run-name", required=True,
                        help="the run, e.g. 'make test on a clean clone of revision abc1234'")
    parser.add_argument("--signoff", default="build/signoff",
                        help="folder with NAME/spec/values.csv of each configuration")
    parser.add_argument("--config", action="append", help="a sign-off configuration (default: druhm and druhm_gm_core)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--template", default="doc/datasheet_template.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--plots", default="doc", help="folder of the PNG plots")
    parser.add_argument("-o", "--output", default="doc/datasheet.md")
    options = parser.parse_args(argv)
    try:
        text = build(options.signoff, options.config or list(CONFIGS), options.pending, options.run_name,
                     options.template, options.readme, Path(options.plots))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    print(f"datasheet: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
