import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CORNER_LINE = re.compile(r"^CORNER (\w+) setup_slack_ns (\S+) hold_slack_ns (\S+) antenna_nets (\d+) cells (\d+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(Exception):
    pass


def slack(text, name):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} {text!r} is not a number") from None
    # OpenSTA gives 1e30 when nothing is timed.
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{name} {text} means that no path was timed")
    return value


def corner_figures(text):
    found = [match for match in (CORNER_LINE.match(line.strip()) for line in text.splitlines()) if match]
    if len(found) != 1:
        raise FlowError(f"{len(found)} corner result lines, expected one")
    name, setup, hold, antennas, cells = found[0].groups()
    return {"corner": name, "setup": slack(setup, "setup slack"), "hold": slack(hold, "hold slack"),
            "antennas": int(antennas), "cells": int(cells)}


def drc_count(report, metrics):
    listed = sum(1 for line in report.splitlines() if VIOLATION.match(line))
    try:
        counted = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the detailed route metrics hold no DRC count") from None
    if not isinstance(counted, int) or counted != listed:
        raise FlowError(f"the detailed router counted {counted} violations and its report lists {listed}")
    return listed


def flow_figures(report, metrics, corner_texts):
    corners = [corner_figures(text) for text in corner_texts]
    names = sorted(corner["corner"] for corner in corners)
    if names != sorted(CORNERS):
        raise FlowError(f"corners {names}, expected {sorted(CORNERS)}")
    return {
        "violations": drc_count(report, metrics) + max(corner["antennas"] for corner in corners),
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
        "cells": corners[0]["cells"],
        "corners": corners,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc-report", required=True, type=Path)
    parser.add_argument("--route-metrics", required=True, type=Path)
    parser.add_argument("corner_logs", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.drc_report.read_text(), args.route_metrics.read_text(),
                               [log.read_text() for log in args.corner_logs])
    except (OSError, FlowError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"routed logic: {figures['cells']} cells without fill")
    for corner in figures["corners"]:
        print(f"{corner['corner']} corner: setup slack {corner['setup']:.4f} ns, hold slack {corner['hold']:.4f} ns")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
