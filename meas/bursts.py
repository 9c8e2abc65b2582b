#!/usr/bin/env python3
#----------------------------------------------------------------------
# bursts.py  whole burst cycles and figures of a regulated run
#----------------------------------------------------------------------
"""Figures of the regulate and idle benches over whole burst cycles.

A deck writes its waveforms with ngspice's wrdata, a time column before
every vector, and its constants as probe nodes among them. A burst is a
run of pump_on above half the supply. A rise within MERGE_GAP of a fall
still belongs to the burst, and counts as a glitch.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import warmstart  # noqa: E402

MERGE_GAP = 1e-6

# transfer instants: four modules a quarter period apart, each transferring
# twice per 500 ns period, so modules 0 and 2 (and 1 and 3) transfer
# together, eight times a microsecond
TRANSFER_RATE = 8e6

# pump_on edges, as shares of the supply, and the longest clean edge
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
EDGE_LIMIT = 10e-9

# idle pause: settling after a burst, shortest usable pause, 8 MHz period
PAUSE_SETTLE = 2e-6
PAUSE_LEAST = 4e-6
CLOCK_PERIOD = 125e-9
CURRENT_SPREAD = 0.05
SLOPE_SPREAD = 0.10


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


def high_runs(time, values, level):
    """Intervals in which values lie above level."""
    runs = []
    start = time[0] if values[0] > level else None
    for index in range(len(time) - 1):
        low, high = values[index] <= level, values[index + 1] > level
        if low and high:
            start = crossing(time, values, index, level)
        elif not low and not high and start is not None:
            runs.append((start, crossing(time, values, index, level)))
            start = None
    if start is not None:
        runs.append((start, time[-1]))
    return runs


def bursts(time, pump_on, level, merge_gap=MERGE_GAP):
    """Bursts as (start, end), runs of pump_on above level joined across short gaps."""
    merged = []
    for start, end in high_runs(time, pump_on, level):
        if merged and start - merged[-1][1] < merge_gap:
            merged[-1] = (merged[-1][0], end)
        else:
            merged.append((start, end))
    return merged


def burst_starts(time, pump_on, level, merge_gap=MERGE_GAP):
    return [start for start, _ in bursts(time, pump_on, level, merge_gap)]


#----------------------------------------------------------------------
# pump_on edges
#----------------------------------------------------------------------
def edge_quality(time, pump_on, vdd, limit=EDGE_LIMIT, merge_gap=MERGE_GAP):
    """Slowest 10% to 90% time of a whole edge, and the number of glitches.

    A glitch is an excursion past 10% (or below 90%) that does not reach
    the other level within limit, or a rise within merge_gap of a fall.
    """
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    slowest = 0.0
    glitches = 0
    state = "low" if pump_on[0] <= low else "high" if pump_on[0] >= high else None
    leave = None
    last_fall = None
    for index in range(len(time) - 1):
        v0, v1 = pump_on[index], pump_on[index + 1]
        if state == "low" and v0 <= low < v1:
            leave, state = crossing(time, pump_on, index, low), "rising"
        elif state == "high" and v0 >= high > v1:
            leave, state = crossing(time, pump_on, index, high), "falling"
        elif state is None and (v1 <= low or v1 >= high):
            state = "low" if v1 <= low else "high"

        if state == "rising" and v1 >= high:
            arrive = crossing(time, pump_on, index, high) if v0 < high else time[index + 1]
            slowest = max(slowest, arrive - leave)
            glitches += arrive - leave > limit
            glitches += last_fall is not None and leave - last_fall < merge_gap
            state = "high"
        elif state == "rising" and v1 <= low:
            glitches += 1
            state = "low"
        elif state == "falling" and v1 <= low:
            arrive = crossing(time, pump_on, index, low) if v0 > low else time[index + 1]
            slowest = max(slowest, arrive - leave)
            glitches += arrive - leave > limit
            last_fall = arrive
            state = "low"
        elif state == "falling" and v1 >= high:
            glitches += 1
            state = "high"
    if state in ("rising", "falling"):
        glitches += time[-1] - leave > limit
    return slowest, glitches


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


def slope(time, values, start, stop):
    """Least-squares slope over a window."""
    points = window_points(time, values, start, stop)
    count = len(points)
    t_mean = sum(t for t, _ in points) / count
    v_mean = sum(v for _, v in points) / count
    spread = sum((t - t_mean) ** 2 for t, _ in points)
    if spread == 0:
        raise MeasureError("empty window")
    return sum((t - t_mean) * (v - v_mean) for t, v in points) / spread


#----------------------------------------------------------------------
# steady cycles
#----------------------------------------------------------------------
def steady_cycles(time, out, runs, cycles=2):
    """Checks that the whole cycles of runs hold no start; returns the packet in V.

    The packet is the output step of one transfer instant: the charge that
    the pumps deliver in a cycle, seen as the pause slope times the cycle,
    over the transfer instants of the burst. The trough of the burst after
    the window counts too, when the run holds 0.5 us from its start (a
    burst can be shorter), and a run with no later trough to compare fails.
    """
    if len(runs) < cycles + 1:
        raise MeasureError(f"{len(runs)} burst starts, fewer than {cycles} whole cycles")
    packets = []
    for (start, end), (following, _) in zip(runs[:cycles], runs[1:cycles + 1]):
        droop = slope(time, out, min(end + 0.5e-6, following), following)
        if droop >= 0:
            raise MeasureError(f"out does not fall in the pause before {following * 1e6:.3f} us")
        packets.append(-droop * (following - start) / (TRANSFER_RATE * (end - start)))
    packet = sum(packets) / len(packets)

    troughs = [extremes(time, out, start, end)[0] for start, end in runs[:cycles]]
    last, last_end = runs[cycles]
    if time[-1] - last >= 0.5e-6:
        troughs.append(extremes(time, out, last, min(max(last_end, last + 0.5e-6), time[-1]))[0])
    first, later = troughs[0], troughs[1:]
    if not later:
        raise MeasureError("no later trough to compare with the first")
    if first < min(later) - packet or first > max(later) + packet:
        raise MeasureError(f"the window still holds a start: first trough {first:.4f} V, later "
                           f"{', '.join(f'{t:.4f}' for t in later)} V, packet {packet * 1e3:.2f} mV")
    return packet


#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
def xhigh_tc_factor(temperature, sheet):
    """Resistance ratio of res_xhigh_po at temperature to its 25 C value, the kit's tc1 and tc2."""
    tc1 = -1.47e-3 - 5e-7 * sheet
    tc2 = 2.7e-6
    delta = temperature - 25.0
    return 1 + tc1 * delta + tc2 * delta * delta


def supply_level(columns):
    vdd = columns["vdd"]
    return sum(vdd) / len(vdd)


def regulate_figures(time, columns):
    vdd = supply_level(columns)
    runs = bursts(time, columns["pump_on"], 0.5 * vdd)
    if runs and runs[0][0] == time[0]:
        runs = runs[1:]
    cycles = round(columns["cycles"][-1])
    if cycles not in (1, 2):
        raise MeasureError(f"the run asks for {columns['cycles'][-1]:g} whole cycles, 1 or 2")
    runs = runs[-(cycles + 1):]
    packet = steady_cycles(time, columns["out"], runs, cycles)
    first, last = runs[0][0], runs[cycles][0]

    vmean = mean(time, columns["out"], first, last)
    vmin, vmax = extremes(time, columns["out"], first, last)
    power = [v * -i for v, i in zip(columns["vdd"], columns["isup"])]
    pin = mean(time, power, first, last)
    if pin <= 0:
        raise MeasureError("no supply power in the window")
    istring = mean(time, columns["istring"], first, last)
    setting = columns["vset"][-1]
    factor = xhigh_tc_factor(columns["temperature"][-1], columns["sheet"][-1])
    edge, glitches = edge_quality(time, columns["pump_on"], vdd)

    return {
        "vout_v": vmean,
        "code_err_pct": 100 * abs(vmean - setting) / setting,
        "ripple_mv": 1000 * (vmax - vmin),
        "efficiency_pct": 100 * vmean * columns["iload"][-1] / pin,
        "divider_ua": 1e6 * istring / factor,
        "edge_ns": 1e9 * edge,
        "glitches": glitches,
        "packet_mv": 1000 * packet,
        "window_us": 1e6 * (last - first),
    }


def whole_periods(start, stop, period=CLOCK_PERIOD):
    """The longest stretch from start made of whole clock periods."""
    count = math.floor((stop - start) / period)
    if count < 1:
        raise MeasureError("window shorter than a clock period")
    return start, start + count * period


def idle_figures(time, columns):
    """Supply current over one burst cycle, the pause taken from out's slope.

    The run holds one burst and part of the following pause. The pause
    current and out's slope must be constant over it, and the pause ends
    when out has fallen back to its level at the burst start.
    """
    vdd = supply_level(columns)
    runs = bursts(time, columns["pump_on"], 0.5 * vdd)
    if not runs:
        raise MeasureError("no burst")
    start, end = runs[0]
    if len(runs) > 1:
        raise MeasureError("a second burst inside the pause")
    settled = end + PAUSE_SETTLE
    if time[-1] - settled < PAUSE_LEAST:
        raise MeasureError(f"pause of {(time[-1] - settled) * 1e6:.2f} us after settling, "
                           f"at least {PAUSE_LEAST * 1e6:g} us needed")

    half = (time[-1] - settled) / 2
    early = whole_periods(settled, settled + half)
    late = whole_periods(settled + half, time[-1])
    currents = [-mean(time, columns["isup"], *window) for window in (early, late)]
    slopes = [slope(time, columns["out"], *window) for window in (early, late)]
    if min(currents) <= 0:
        raise MeasureError("no supply current in the pause")
    if abs(currents[0] - currents[1]) > CURRENT_SPREAD * max(currents):
        raise MeasureError(f"pause current not constant: {currents[0] * 1e6:.3f} and {currents[1] * 1e6:.3f} uA")
    if max(slopes) >= 0:
        raise MeasureError("out does not fall in the pause")
    if abs(slopes[0] - slopes[1]) > SLOPE_SPREAD * max(abs(s) for s in slopes):
        raise MeasureError(f"pause slope not constant: {slopes[0]:.4g} and {slopes[1]:.4g} V/s")

    pause = whole_periods(settled, time[-1])
    pause_current = -mean(time, columns["isup"], *pause)
    droop = slope(time, columns["out"], *pause)
    rest = (sample(time, columns["out"], settled) - sample(time, columns["out"], start)) / -droop
    if rest <= 0:
        raise MeasureError("out after the burst is not above its level at the burst start")
    charge = -mean(time, columns["isup"], start, settled) * (settled - start) + pause_current * rest
    cycle = settled - start + rest
    return {
        "supply_ua": 1e6 * charge / cycle,
        "pause_ua": 1e6 * pause_current,
        "cycle_us": 1e6 * cycle,
    }


#----------------------------------------------------------------------
# command line
#----------------------------------------------------------------------
REGULATE = ["out", "pump_on", "vdd", "isup", "istring", "vset", "temperature", "sheet", "iload", "cycles"]
IDLE = ["out", "pump_on", "vdd", "isup"]


def main(argv):
    usage = "usage: bursts.py regulate | bursts.py idle  (reads $SIGNOFF_DIR)"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if len(argv) == 2 and argv[1] == "regulate":
            offset = warmstart.check_run(folder)
            time, columns = read_wave(os.path.join(folder, "regulate.wave"), REGULATE)
            figures = regulate_figures(time, columns)
        elif len(argv) == 2 and argv[1] == "idle":
            offset = warmstart.check_run(folder)
            time, columns = read_wave(os.path.join(folder, "idle.wave"), IDLE)
            figures = idle_figures(time, columns)
        else:
            print(usage, file=sys.stderr)
            return 2
    except (MeasureError, warmstart.StartError, ValueError) as error:
        print(f"bursts: {error}", file=sys.stderr)
        return 1
    figures["start_off_mv"] = offset
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
