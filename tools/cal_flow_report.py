#!/usr/bin/env python3
"""Figures of the calibration logic's flow run, read from its reports and timing logs."""

import argparse
import math
import re
import sys
from pathlib import Path

DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
STA_FIGURE = re.compile(r"^cal_sta (setup|hold) (\w+) (\S+)$", re.MULTILINE)
STA_END = "cal_sta end"

# OpenSTA reports an unconstrained design as a slack of 1e30.
SLACK_LIMIT_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError("missing %s" % path)
    return path.read_text(errors="replace")


def drc_violations(report, route_log):
    """Routing DRC violations left by the detailed router.

    The report lists each violation. The router's log must also end with its
    count, and both must agree, so a report from a run that stopped early is
    not read as a clean one.
    """
    listed = len(DRC_ENTRY.findall(report))
    if listed == 0 and report.strip():
        raise ReportError("the DRC report lists no violation but is not empty")
    counts = DRC_COUNT.findall(route_log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    final = int(counts[-1])
    if final != listed:
        raise ReportError("the route log ends with %d violations, the report lists %d"
                          % (final, listed))
    return listed


def antenna_violations(route_log):
    """Nets that break the antenna rule after detailed routing."""
    found = ANTENNA_NETS.findall(route_log)
    if not found:
        raise ReportError("the route log has no antenna check")
    return int(found[-1])


def slacks(sta_log):
    """Setup and hold slack of one corner's timing session."""
    if STA_END not in sta_log.splitlines():
        raise ReportError("the timing session did not finish")
    figures = {}
    for check, corner, value in STA_FIGURE.findall(sta_log):
        try:
            slack = float(value)
        except ValueError:
            raise ReportError("unreadable %s slack %r" % (check, value))
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
            raise ReportError("no constrained %s path at the %s corner" % (check, corner))
        figures[check] = slack
    if set(figures) != {"setup", "hold"}:
        raise ReportError("the timing session gave no setup and hold slack")
    return figures["setup"], figures["hold"]


def figures(drc_report, route_log, sta_logs):
    route = read_text(route_log)
    violations = drc_violations(read_text(drc_report), route) + antenna_violations(route)
    if not sta_logs:
        raise ReportError("no timing session")
    corners = [slacks(read_text(log)) for log in sta_logs]
    setup = min(corner[0] for corner in corners)
    hold = min(corner[1] for corner in corners)
    return violations, setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--sta-log", action="append", default=[])
    arguments = parser.parse_args(argv)
    try:
        violations, setup, hold = figures(arguments.drc_report, arguments.route_log,
                                          arguments.sta_log)
    except ReportError as error:
        print("cal_flow_report: %s" % error, file=sys.stderr)
        return 1
    print("violations = %d" % violations)
    print("setup_slack_ns = %.3f" % setup)
    print("hold_slack_ns = %.3f" % hold)
    return 0


if __name__ == "__main__":
    sys.exit(main())
