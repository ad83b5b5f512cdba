#!/usr/bin/env python3
"""Decoder flow figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
ANNOTATION_LINE = re.compile(r"^Found (\S+) unannotated drivers\.$")
VIOLATION_LINE = re.compile(r"^violation type: ")
DRC_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def parse_number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{source}: {text!r} is not a finite slack; are the paths constrained?")
    return value


def corner_slacks(text, source="OpenSTA log"):
    """Worst setup and hold slack in ns from one OpenSTA log."""
    slacks = {}
    unannotated = None
    for line in text.splitlines():
        line = line.strip()

        # Read the worst slack lines
        if line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"{source}: garbled slack line {line!r}")
            check, value = match.groups()
            if check in slacks:
                raise ReportError(f"{source}: two 'worst slack {check}' lines")
            slacks[check] = parse_number(value, source)

        # Read the SPEF annotation count
        elif line.startswith("Found") and "unannotated drivers" in line and "partially" not in line:
            match = ANNOTATION_LINE.match(line)
            if not match or not match.group(1).isdigit():
                raise ReportError(f"{source}: garbled annotation line {line!r}")
            unannotated = int(match.group(1))

    for check in ("max", "min"):
        if check not in slacks:
            raise ReportError(f"{source}: no 'worst slack {check}' line")

    # Refuse timing without the extracted parasitics
    if unannotated is None:
        raise ReportError(f"{source}: no parasitic annotation line")
    if unannotated:
        raise ReportError(f"{source}: {unannotated} drivers have no SPEF parasitics")

    return slacks["max"], slacks["min"]


def worst_slacks(corners):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise ReportError("no corner was timed")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


def route_violations(metrics_text, report_text, source="detailed route"):
    """Final DRC count of the detailed router, checked against its report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: metrics are not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise ReportError(f"{source}: no {DRC_METRIC} in the metrics")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{source}: {DRC_METRIC} is {count!r}, not a count")

    # Compare with the entries of the DRC report
    listed = sum(1 for line in report_text.splitlines() if VIOLATION_LINE.match(line))
    if listed != count:
        raise ReportError(f"{source}: the metrics count {count} violations but the report lists {listed}")
    return count


def parse_corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {text!r}")
    return corner, path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", action="append", type=parse_corner_argument, default=[],
                        metavar="CORNER=LOG", help="OpenSTA log of one corner")
    parser.add_argument("--route-metrics", required=True, help="metrics JSON of the detailed route")
    parser.add_argument("--route-report", required=True, help="DRC report of the detailed route")
    args = parser.parse_args()

    try:
        corners = {}
        for corner, path in args.sta:
            if corner in corners:
                raise ReportError(f"corner {corner} is given twice")
            corners[corner] = corner_slacks(read_report(path), path)
            print(f"{corner}: setup slack {corners[corner][0]:.4f} ns, "
                  f"hold slack {corners[corner][1]:.4f} ns", file=sys.stderr)
        setup, hold = worst_slacks(corners)
        violations = route_violations(read_report(args.route_metrics),
                                      read_report(args.route_report), args.route_metrics)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
