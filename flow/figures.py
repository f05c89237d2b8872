#!/usr/bin/env python3
"""Slack, routing violations and CPU time of the controller's flow run."""

import argparse
import math
import re
import sys
from pathlib import Path

# A worst slack this large means that no path was timed
NO_PATH_NS = 1e6
TIMING_KEYS = ("corner", "endpoints", "unannotated_nets", "setup_warnings", "setup_slack", "hold_slack")


class FlowError(Exception):
    """A report that is missing, garbled or shows that a check did not run."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_timing(path, corner):
    """Setup and hold slack (ns) and antenna nets from one corner's timing log."""
    text = read_text(path)
    found = {}
    for line in text.splitlines():
        if not line.startswith("corner_timing"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in TIMING_KEYS:
            raise FlowError(f"{path}: cannot read '{line}'")
        if fields[1] in found:
            raise FlowError(f"{path}: {fields[1]} appears twice")
        found[fields[1]] = fields[2]
    missing = [key for key in TIMING_KEYS if key not in found]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)}")
    if found["corner"] != corner:
        raise FlowError(f"{path} holds the {found['corner']} corner, not {corner}")

    endpoints = number(found["endpoints"], path)
    if endpoints < 1:
        raise FlowError(f"{path}: no timing endpoint")
    unannotated = number(found["unannotated_nets"], path)
    if unannotated:
        raise FlowError(f"{path}: {unannotated:.0f} loaded nets have no parasitics")
    warnings = number(found["setup_warnings"], path)
    if warnings:
        raise FlowError(f"{path}: check_setup gives {warnings:.0f} warnings")
    setup = number(found["setup_slack"], path)
    hold = number(found["hold_slack"], path)
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) >= NO_PATH_NS:
            raise FlowError(f"{path}: no {name} path was timed")

    antenna = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations", text)
    if len(antenna) != 1:
        raise FlowError(f"{path} holds {len(antenna)} antenna net counts, expected one")
    antenna_nets = number(antenna[0], path)
    if antenna_nets < 0 or antenna_nets != int(antenna_nets):
        raise FlowError(f"{path}: antenna net count {antenna[0]} is not a count")
    return setup, hold, int(antenna_nets)


def route_violations(report_path, log_path):
    """Violations that the detailed router leaves, from its report, checked against its log."""
    report = read_text(report_path)
    listed = len(re.findall(r"^\s*violation type:", report, flags=re.M))
    if report.strip() and not listed:
        raise FlowError(f"{report_path} holds text but no violation entries")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(log_path))
    if not counts:
        raise FlowError(f"{log_path} holds no violation count from the detailed router")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's last count is {counts[-1]} but {report_path} lists {listed}")
    return listed


def cpu_seconds(path):
    """User and system time of the shell's children, from the output of 'times'."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 2:
        raise FlowError(f"{path} holds {len(lines)} lines, expected two")
    times = re.findall(r"(\d+)m([\d.]+)s", lines[1])
    if len(times) != 2:
        raise FlowError(f"{path}: cannot read '{lines[1]}'")
    return sum(int(minutes) * 60 + float(seconds) for minutes, seconds in times)


def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", type=corner_path, action="append", required=True, help="CORNER=timing log")
    parser.add_argument("--drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--times", help="output of the shell's 'times'")
    args = parser.parse_args(argv)

    try:
        corners = [corner for corner, _ in args.timing]
        if len(set(corners)) != len(corners):
            raise FlowError(f"a corner is given twice: {' '.join(corners)}")
        figures, slacks, antenna_counts = [], [], []
        for corner, path in args.timing:
            setup, hold, antenna_nets = read_timing(path, corner)
            figures += [(f"setup_slack_{corner}_ns", f"{setup:.4f}"), (f"hold_slack_{corner}_ns", f"{hold:.4f}")]
            slacks += [setup, hold]
            antenna_counts.append(antenna_nets)
        drc = route_violations(args.drc, args.route_log)
        antenna_nets = max(antenna_counts)
        figures += [
            ("route_drc", drc),
            ("antenna_nets", antenna_nets),
            ("worst_slack_ns", f"{min(slacks):.4f}"),
            ("violations", drc + antenna_nets),
        ]
        if args.times:
            figures.append(("cpu_s", f"{cpu_seconds(args.times):.1f}"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
