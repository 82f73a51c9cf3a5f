# ----------------------------------------------------------------
# flow_figures.py    figures of the routed column_ctrl from its reports
# ----------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
MARKER_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+"),
)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- routing
def route_violations(text):
    """Violations left by the detailed router after its last iteration."""
    counts = list(ROUTE_COUNT.finditer(text))
    done = list(ROUTE_DONE.finditer(text))
    if not counts:
        raise ReportError("no violation count from the detailed router")
    if not done or done[-1].start() < counts[-1].start():
        raise ReportError("detailed routing did not complete")
    return int(counts[-1].group(1))


# ---------------------------------------------------------------- antennas and DRC
def antenna_violations(text):
    counts = ANTENNA_PINS.findall(text)
    if len(counts) != 1:
        raise ReportError(f"expected one antenna pin count, found {len(counts)}")
    return int(counts[0])


def drc_markers(text):
    """Markers in a check_drc report, which is empty for a clean layout."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError("DRC report is not made of whole markers")
    for number, line in enumerate(lines):
        if not MARKER_LINES[number % 3].fullmatch(line):
            raise ReportError(f"DRC report line {number + 1} not understood: {line[:80]}")
    return len(lines) // 3


# ---------------------------------------------------------------- timing
def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from one corner's STA log."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise ReportError(f"worst {kind} slack reported twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"worst {kind} slack is not a number: {value}") from None
        if not math.isfinite(number):
            raise ReportError(f"worst {kind} slack is {value}, so no path is constrained")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst {kind} slack")
    return {"setup": found["max"], "hold": found["min"]}


def corner_slack(text):
    slacks = worst_slacks(text)
    return min(slacks["setup"], slacks["hold"])


# ---------------------------------------------------------------- figures
def figures(route_log, antenna_log, drc_report, slow_log, fast_log):
    violations = route_violations(read(route_log)) + antenna_violations(read(antenna_log)) \
        + drc_markers(read(drc_report))
    return {
        "violations": violations,
        "slack_slow_ns": corner_slack(read(slow_log)),
        "slack_fast_ns": corner_slack(read(fast_log)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow figures of column_ctrl.")
    parser.add_argument("--route", required=True, help="detailed routing log")
    parser.add_argument("--antenna", required=True, help="log of check_antennas on the final layout")
    parser.add_argument("--drc", required=True, help="check_drc report of the final layout")
    parser.add_argument("--slow", required=True, help="STA log at the slow corner")
    parser.add_argument("--fast", required=True, help="STA log at the fast corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.route, args.antenna, args.drc, args.slow, args.fast)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
