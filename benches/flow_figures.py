"""Figures of the sequencer's OpenROAD flow, read from its router log, DRC report and timing reports."""

import argparse
import re
import sys
from pathlib import Path

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_HEADER = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+|comment: .*)$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


class ReportError(ValueError):
    pass


def router_violations(log):
    counts = []
    for line in log.splitlines():
        line = line.strip()
        if "Number of violations" not in line:
            continue
        match = ROUTER_COUNT.match(line)
        if not match:
            raise ReportError(f"unparsed router count: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the router log has no violation count")
    if ROUTER_DONE not in log:
        raise ReportError("the detailed router did not complete")
    return counts[-1]


def drc_violations(report):
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if DRC_HEADER.match(line):
            count += 1
        elif count and DRC_DETAIL.match(line):
            continue
        else:
            raise ReportError(f"unparsed DRC report line: {line!r}")
    return count


def worst_slack(report):
    """Worst slack of a report that holds both max and min paths."""
    slacks = {"max": [], "min": []}
    path_type = None
    for line in report.splitlines():
        stripped = line.strip()
        if stripped.startswith("Path Type:"):
            match = PATH_TYPE.match(stripped)
            if not match:
                raise ReportError(f"unparsed path type: {line!r}")
            path_type = match.group(1)
        elif "slack" in stripped:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unparsed slack line: {line!r}")
            if path_type is None:
                raise ReportError("a slack comes before any path type")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack and verdict disagree: {line!r}")
            slacks[path_type].append(value)
            path_type = None
    for path_type, values in slacks.items():
        if not values:
            raise ReportError(f"the timing report has no {path_type} path")
    return min(slacks["max"] + slacks["min"])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)

    try:
        violations = max(router_violations(read(args.route_log)), drc_violations(read(args.drc)))
        slow = worst_slack(read(args.slow))
        fast = worst_slack(read(args.fast))
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
