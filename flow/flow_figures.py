#!/usr/bin/env python3
#----------------------------------------------------------------------
# flow_figures.py  slack and routing figures of the ctrl flow
#----------------------------------------------------------------------
"""Figures of the flow bench, read from what `make flow` left.

flow.sh writes ctrl.timing.rpt, in which OpenSTA prints one line per
corner and check ("corner slow setup_slack_ns 93.1234"), and copies the
detailed router's metrics to ctrl.route.json. A report that is missing,
unparsed, incomplete or older than the sources fails the bench.
"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SOURCES = ("rtl/ctrl.sv", "flow/config.mk", "flow/ctrl.sdc", "flow/flow.sh")

# OpenSTA prints about 1e30 for a corner with no constrained path
LARGEST_SLACK_NS = 1e4

SLACK_LINE = re.compile(r"^corner\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class FlowError(Exception):
    pass


#----------------------------------------------------------------------
# timing report
#----------------------------------------------------------------------
def read_slacks(path):
    """Slack of each corner and check, as {(corner, check): ns}."""
    if not os.path.isfile(path):
        raise FlowError(f"no timing report {path}")
    slacks = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("corner"):
                continue
            match = SLACK_LINE.match(line)
            if not match:
                raise FlowError(f"unparsed line in {path}: {line.rstrip()}")
            corner, check, text = match.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise FlowError(f"unknown corner or check in {path}: {line.rstrip()}")
            try:
                value = float(text)
            except ValueError:
                raise FlowError(f"unparsed slack in {path}: {line.rstrip()}") from None
            if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
                raise FlowError(f"no constrained path behind {corner} {check} = {text}")
            if (corner, check) in slacks:
                raise FlowError(f"{corner} {check} given twice in {path}")
            slacks[(corner, check)] = value
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise FlowError(f"timing report {path} lacks " + ", ".join(missing))
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


#----------------------------------------------------------------------
# routing metrics
#----------------------------------------------------------------------
def read_violations(path):
    if not os.path.isfile(path):
        raise FlowError(f"no routing metrics {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowError(f"unparsed routing metrics {path}: {error}") from None
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"routing metrics {path} lack a count for {key}")
        total += value
    return total


#----------------------------------------------------------------------
# freshness
#----------------------------------------------------------------------
def check_fresh(reports, sources):
    newest = 0.0
    for source in sources:
        if not os.path.isfile(source):
            raise FlowError(f"no source {source}")
        newest = max(newest, os.path.getmtime(source))
    for report in reports:
        if os.path.getmtime(report) < newest:
            raise FlowError(f"{report} is older than the sources: run make flow")


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/flow"
    timing = os.path.join(folder, "ctrl.timing.rpt")
    route = os.path.join(folder, "ctrl.route.json")
    try:
        slacks = read_slacks(timing)
        violations = read_violations(route)
        check_fresh((timing, route), SOURCES)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check.replace('_ns', '')}_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold_slack_ns'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
