#!/usr/bin/env python3
# ---- seq_flow_results.py : wake_seq route and slack figures ----
"""Reads the flow's route metrics and one slack file per corner, and prints the three figures.

usage: seq_flow_results.py ROUTE_JSON SLACK_FILE [SLACK_FILE ...]
"""

import json
import math
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK_KEYS = ("setup_ns", "hold_ns")
# beyond any path of a 30.5 us period: the timer's infinity, an untimed design
SLACK_LIMIT_NS = 1.0e6


class FlowError(Exception):
    pass


def route_violations(path):
    """Detailed-route DRC violations at the end, from the route stage's metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from error
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def corner_slack(path):
    """{'setup_ns': x, 'hold_ns': y} from one corner's slack file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    found = {}
    for line in lines:
        words = line.split()
        if len(words) != 2 or words[0] not in SLACK_KEYS or words[0] in found:
            raise FlowError(f"{path}: unexpected line {line!r}")
        try:
            value = float(words[1])
        except ValueError as error:
            raise FlowError(f"{path}: {words[0]} is {words[1]!r}, not a number") from error
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise FlowError(f"{path}: {words[0]} is {words[1]}: no path was timed")
        found[words[0]] = value
    missing = [key for key in SLACK_KEYS if key not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return found


def figures(route_json, slack_files):
    """(violations, worst setup slack, worst hold slack) over the corners."""
    if not slack_files:
        raise FlowError("no corner's slack file")
    corners = [corner_slack(path) for path in slack_files]
    return (route_violations(route_json),
            min(corner["setup_ns"] for corner in corners),
            min(corner["hold_ns"] for corner in corners))


def main(argv):
    if len(argv) < 3:
        print("seq_flow_results: usage: seq_flow_results.py ROUTE_JSON SLACK_FILE [SLACK_FILE ...]",
              file=sys.stderr)
        return 2
    try:
        violations, setup, hold = figures(argv[1], argv[2:])
    except FlowError as error:
        print(f"seq_flow_results: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
