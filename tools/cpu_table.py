#!/usr/bin/env python3
"""CPU time of the last make test, part by part, and the run time of each sign-off bench and fault."""

import argparse
import os
import sys
from pathlib import Path

from hr import MeasureError


def part_seconds(path):
    """(part, CPU seconds) from the lines 'PART CUMULATIVE_SECONDS' that make test writes after each part."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    parts, previous = [], 0.0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'part seconds', got '{line}'")
        try:
            total = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{fields[1]}' is not a number") from None
        if total < previous:
            raise MeasureError(f"{path}:{number}: the cumulative CPU time falls from {previous} to {total} s")
        parts.append((fields[0], total - previous))
        previous = total
    if not parts:
        raise MeasureError(f"{path} holds no part")
    return parts


def run_seconds(folder):
    """Wall seconds of one run: from the first file written in its folder to the last."""
    times = [entry.stat().st_mtime for entry in Path(folder).rglob("*") if entry.is_file()]
    if not times:
        raise MeasureError(f"{folder} holds no file")
    return max(times) - min(times)


def bench_runs(config_folder):
    """{bench: [seconds of each run]} from a sign-off run's spec folder."""
    spec = Path(config_folder) / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{spec} is missing: no sign-off run to read")
    result = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            result[bench.name] = runs
    if not result:
        raise MeasureError(f"{spec} holds no bench run")
    return result


def fault_runs(config_folder):
    """{fault: wall seconds} of every planted fault, clean reruns left out."""
    faults = Path(config_folder) / "faults"
    if not faults.is_dir():
        return {}
    return {path.name: run_seconds(path) for path in sorted(faults.iterdir())
            if path.is_dir() and not path.name.startswith("clean-")}


def table(parts, configs):
    lines = ["part                                 CPU-minutes"]
    for name, seconds in parts:
        lines.append(f"{name:36s} {seconds / 60:11.1f}")
    lines.append(f"{'make test':36s} {sum(seconds for _, seconds in parts) / 60:11.1f}")
    for name, folder in configs:
        benches = bench_runs(folder)
        lines += ["", f"sign-off {name}: wall minutes of each bench's runs (one thread a run)",
                  "bench                 runs   run-minutes   longest run"]
        ordered = sorted(benches.items(), key=lambda item: -sum(item[1]))
        for bench, runs in ordered:
            lines.append(f"{bench:20s} {len(runs):5d} {sum(runs) / 60:13.1f} {max(runs) / 60:13.1f}")
        lines.append(f"{'all benches':20s} {sum(len(runs) for runs in benches.values()):5d}"
                     f" {sum(sum(runs) for runs in benches.values()) / 60:13.1f}")
        faults = fault_runs(folder)
        if faults:
            lines += ["fault                  wall minutes, its rows rerun"]
            for fault, seconds in sorted(faults.items(), key=lambda item: -item[1]):
                lines.append(f"{fault:22s} {seconds / 60:12.1f}")
    return "\n".join(lines)


def parse(argv):
    parser = argparse.ArgumentParser(description="CPU time of the last make test and run time of each bench.")
    parser.add_argument("--parts", required=True, help="cumulative CPU seconds after each part of make test")
    parser.add_argument("--config", action="append", default=[], metavar="NAME=FOLDER",
                        help="a sign-off configuration and its run folder")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        configs = []
        for entry in options.config:
            name, _, folder = entry.partition("=")
            if not name or not folder:
                raise MeasureError(f"--config {entry}: expected NAME=FOLDER")
            configs.append((name, folder))
        print(table(part_seconds(options.parts), configs))
    except MeasureError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
