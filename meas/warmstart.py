#!/usr/bin/env python3
#----------------------------------------------------------------------
# warmstart.py  checks that a run's initial conditions applied
#----------------------------------------------------------------------
"""Fails a run whose preset nodes do not start at their set levels.

The deck writes sample nodes to start.wave with wrdata, each followed by
its set level, and their first row is compared. signoff itself voids a
run whose .ic names a node that does not exist.
"""

import math
import os
import sys

LIMIT_MV = 20.0


class StartError(Exception):
    pass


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
    if values[0] != 0.0:
        raise StartError(f"{path}: first row at {values[0]:g} s, not at t = 0")
    nodes, levels = values[1::4], values[3::4]
    offset = 1000 * max(abs(node - level) for node, level in zip(nodes, levels))
    if offset > limit_mv:
        raise StartError(f"a preset node starts {offset:.1f} mV off its level (at most {limit_mv:g})")
    return offset


def check_run(folder):
    return preset_offset(os.path.join(folder, "start.wave"))


def main(argv):
    if len(argv) != 1:
        print("usage: warmstart.py  (reads start.wave in $SIGNOFF_DIR)", file=sys.stderr)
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
