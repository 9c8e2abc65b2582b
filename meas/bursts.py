#!/usr/bin/env python3
#----------------------------------------------------------------------
# bursts.py  whole burst cycles and figures of a regulated run
#----------------------------------------------------------------------
"""Figures of the regulate and idle benches over whole burst cycles.

A deck writes its waveforms with ngspice's wrdata, a time column before
every vector, and its constants as probe nodes among them. A burst is a
run of pump_on above half the supply. Runs closer than MERGE_GAP are one
burst, because the comparator can chatter inside a burst.
"""

import math
import os
import sys

MERGE_GAP = 1e-6


class MeasureError(Exception):
    pass


#----------------------------------------------------------------------
# input
#----------------------------------------------------------------------
def read_wave(path, names):
    """Columns of a wrdata file as lists, keyed by the given names."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    columns = {name: [] for name in names}
    time = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            time.append(values[0])
            for index, name in enumerate(names):
                columns[name].append(values[2 * index + 1])
    if len(time) < 3:
        raise MeasureError(f"{path}: too few points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, columns


#----------------------------------------------------------------------
# bursts
#----------------------------------------------------------------------
def crossing(time, values, index, level):
    """Time at which the segment from index to index + 1 crosses level."""
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def burst_starts(time, pump_on, level, merge_gap=MERGE_GAP):
    """Start times of bursts, runs of pump_on above level merged across short gaps."""
    runs = []
    start = time[0] if pump_on[0] > level else None
    for index in range(len(time) - 1):
        low, high = pump_on[index] <= level, pump_on[index + 1] > level
        if low and high:
            start = crossing(time, pump_on, index, level)
        elif not low and not high and start is not None:
            runs.append((start, crossing(time, pump_on, index, level)))
            start = None
    if start is not None:
        runs.append((start, time[-1]))

    starts = []
    previous_end = None
    for run_start, run_end in runs:
        if previous_end is None or run_start - previous_end >= merge_gap:
            starts.append(run_start)
        previous_end = run_end
    return starts


def cycle_window(starts, settle):
    """First burst start after settle and the last one; at least one whole cycle."""
    later = [start for start in starts if start >= settle]
    if len(later) < 2:
        raise MeasureError(f"{len(later)} burst starts after {settle * 1e6:g} us, no whole cycle")
    return later[0], later[-1]


#----------------------------------------------------------------------
# statistics over a window
#----------------------------------------------------------------------
def sample(time, values, at):
    """Linear interpolation of values at time at."""
    if at <= time[0]:
        return values[0]
    if at >= time[-1]:
        return values[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def window_points(time, values, start, stop):
    points = [(start, sample(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, sample(time, values, stop)))
    return points


def mean(time, values, start, stop):
    """Time average by the trapezoid rule."""
    if stop <= start:
        raise MeasureError("empty window")
    points = window_points(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def extremes(time, values, start, stop):
    levels = [v for _, v in window_points(time, values, start, stop)]
    return min(levels), max(levels)


#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
def xhigh_tc_factor(temperature, sheet):
    """Resistance ratio of res_xhigh_po at temperature to its 25 C value, the kit's tc1 and tc2."""
    tc1 = -1.47e-3 - 5e-7 * sheet
    tc2 = 2.7e-6
    delta = temperature - 25.0
    return 1 + tc1 * delta + tc2 * delta * delta


def regulate_figures(time, columns, settle):
    vdd = columns["vdd"]
    level = 0.5 * sum(vdd) / len(vdd)
    first, last = cycle_window(burst_starts(time, columns["pump_on"], level), settle)

    vmean = mean(time, columns["out"], first, last)
    vmin, vmax = extremes(time, columns["out"], first, last)
    power = [v * -i for v, i in zip(vdd, columns["isup"])]
    pin = mean(time, power, first, last)
    if pin <= 0:
        raise MeasureError("no supply power in the window")
    istring = mean(time, columns["istring"], first, last)
    setting = columns["vset"][-1]
    factor = xhigh_tc_factor(columns["temperature"][-1], columns["sheet"][-1])

    return {
        "vout_v": vmean,
        "code_err_pct": 100 * abs(vmean - setting) / setting,
        "ripple_mv": 1000 * (vmax - vmin),
        "efficiency_pct": 100 * vmean * columns["iload"][-1] / pin,
        "divider_ua": 1e6 * istring / factor,
        "window_us": 1e6 * (last - first),
    }


def idle_figures(time, columns):
    vdd = columns["vdd"]
    level = 0.5 * sum(vdd) / len(vdd)
    starts = burst_starts(time, columns["pump_on"], level)
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} burst starts, no whole cycle")
    first, second = starts[0], starts[1]
    return {
        "supply_ua": -1e6 * mean(time, columns["isup"], first, second),
        "cycle_us": 1e6 * (second - first),
    }


#----------------------------------------------------------------------
# command line
#----------------------------------------------------------------------
REGULATE = ["out", "pump_on", "vdd", "isup", "istring", "vset", "temperature", "sheet", "iload"]
IDLE = ["out", "pump_on", "vdd", "isup"]


def main(argv):
    usage = "usage: bursts.py regulate SETTLE_S | bursts.py idle  (reads $SIGNOFF_DIR)"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if len(argv) == 3 and argv[1] == "regulate":
            settle = float(argv[2])
            time, columns = read_wave(os.path.join(folder, "regulate.wave"), REGULATE)
            figures = regulate_figures(time, columns, settle)
        elif len(argv) == 2 and argv[1] == "idle":
            time, columns = read_wave(os.path.join(folder, "idle.wave"), IDLE)
            figures = idle_figures(time, columns)
        else:
            print(usage, file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"bursts: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
