#!/usr/bin/env python3
"""Reset test of the calibration logic in Icarus, printing x_outputs = N."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

END_MARKER = "cal_reset end"
FIGURE = re.compile(r"^x_outputs = (\d+)$", re.MULTILINE)


class ResetTestError(Exception):
    pass


def read_figure(log):
    """Return the count of unknown output bits from the simulator's output."""
    if END_MARKER not in log.splitlines():
        raise ResetTestError("the simulation did not reach its end marker")
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ResetTestError("expected one x_outputs line, found %d" % len(found))
    return int(found[0])


def project_root():
    if os.environ.get("ROOT"):
        return Path(os.environ["ROOT"]).resolve()
    return Path(__file__).resolve().parent.parent


def run(root, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError("%s is not installed" % tool)

    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise ResetTestError("no RTL under %s" % (root / "rtl"))
    bench = root / "benches" / "cal_reset.sv"
    if not bench.is_file():
        raise ResetTestError("missing %s" % bench)

    work.mkdir(parents=True, exist_ok=True)
    image = work / "cal_reset.vvp"
    if image.exists():
        image.unlink()

    # compile
    compile_command = ["iverilog", "-g2012", "-s", "cal_reset", "-o", str(image),
                       str(bench)] + [str(source) for source in sources]
    compiled = subprocess.run(compile_command, cwd=work, capture_output=True, text=True)
    (work / "cal_reset_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError("compilation failed:\n" + compiled.stderr)

    # simulate
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=work,
                               capture_output=True, text=True, timeout=300)
    (work / "cal_reset.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError("vvp exited with %d" % simulated.returncode)
    return read_figure(simulated.stdout)


def main():
    root = project_root()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "cal_reset")
    try:
        x_outputs = run(root, work)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print("cal_reset: %s" % error, file=sys.stderr)
        return 1
    print("x_outputs = %d" % x_outputs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
