"""Figures of the logic's flow: violations left by the detailed router and the worst slacks."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRICS = "logs/ihp-sg13g2/offset_search/base/5_2_route.json"
ROUTE_ERRORS = "detailedroute__route__drc_errors"

WORST = re.compile(r"(?m)^worst slack (max|min) (\S+)\s*$")
TIME_UNIT = re.compile(r"(?m)^\s*time 1ns\s*$")


class ReportError(RuntimeError):
    """A report that is missing, garbled or without the figure."""


def worst_slacks(text):
    """(setup, hold) worst slack in ns from the log of one timing run."""
    if not TIME_UNIT.search(text):
        raise ReportError("the timing log does not give its time unit as 1ns")
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise ReportError(f"the timing log gives the worst {kind} slack twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"worst {kind} slack '{value}' is not a number") from None
        # OpenSTA gives an infinite or huge slack when no path is constrained.
        if not math.isfinite(number) or abs(number) > 1e6:
            raise ReportError(f"worst {kind} slack {value}: no constrained path")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"the timing log has no worst {kind} slack")
    return found["max"], found["min"]


def route_violations(text):
    """Violations that the detailed router left, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise ReportError(f"the route metrics are not JSON: {problem}") from None
    if not isinstance(metrics, dict) or ROUTE_ERRORS not in metrics:
        raise ReportError(f"the route metrics have no {ROUTE_ERRORS}")
    count = metrics[ROUTE_ERRORS]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_ERRORS} is {count!r}, not a count")
    return count


def read(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise ReportError(str(problem)) from None


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m odiris.flow_report FLOW_FOLDER")
        return 1
    folder = Path(argv[1])
    try:
        slacks = {corner: worst_slacks(read(folder / f"timing_{corner}.log")) for corner in CORNERS}
        violations = route_violations(read(folder / ROUTE_METRICS))
    except ReportError as problem:
        print(f"flow report failed: {problem}")
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
