#!/usr/bin/env python3
#----------------------------------------------------------------------
# warmstart.py  checks that a run's initial conditions applied
#----------------------------------------------------------------------
"""Fails a run whose initial conditions did not take.

ngspice only warns when an .ic names a node that does not exist (after
extraction x1/n becomes x1_n) and then runs on from wherever Newton left
the node. The deck writes sample nodes to start.wave with wrdata, each
followed by its set level, and their first row is compared.
"""

import math
import os
import sys

LIMIT_MV = 20.0

# a run with uic stores its first point a few picoseconds after t = 0
FIRST_ROW = 1e-10
MISSING_NODE = "IC on non-existent node"


class StartError(Exception):
    pass


def check_log(path):
    """Fails when the log of the run reports an initial condition on no node."""
    if not os.path.isfile(path):
        raise StartError(f"no log {path}")
    with open(path, errors="replace") as handle:
        missing = [line.strip() for line in handle if MISSING_NODE in line]
    if missing:
        raise StartError(f"{len(missing)} initial conditions name no node, first: {missing[0]}")


def preset_offset(path, limit_mv=LIMIT_MV):
    """Largest offset in mV at t = 0 of a node from the level that follows it."""
    if not os.path.isfile(path):
        raise StartError(f"no preset file {path}")
    with open(path) as handle:
        first = handle.readline().split()
    if not first or len(first) % 4:
        raise StartError(f"{path}: expected pairs of node and level, got {len(first)} fields")
    try:
        values = [float(field) for field in first]
    except ValueError:
        raise StartError(f"{path}: not a number")
    if any(not math.isfinite(value) for value in values):
        raise StartError(f"{path}: not a finite number")
    if values[0] > FIRST_ROW:
        raise StartError(f"{path}: first row at {values[0]:g} s, not at t = 0")
    nodes, levels = values[1::4], values[3::4]
    offset = 1000 * max(abs(node - level) for node, level in zip(nodes, levels))
    if offset > limit_mv:
        raise StartError(f"a preset node starts {offset:.1f} mV off its level (at most {limit_mv:g})")
    return offset


def check_run(folder):
    check_log(os.path.join(folder, "run.log"))
    return preset_offset(os.path.join(folder, "start.wave"))


def main(argv):
    if len(argv) != 1:
        print("usage: warmstart.py  (reads run.log and start.wave in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        offset = check_run(os.environ.get("SIGNOFF_DIR", "."))
    except StartError as error:
        print(f"warmstart: {error}", file=sys.stderr)
        return 1
    print(f"start_off_mv = {offset:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
