#!/usr/bin/env python3
#----------------------------------------------------------------------
# testmode.py  monitor read of one module in test mode
#----------------------------------------------------------------------
"""Figures of the testmode bench, read from testmode.wave.

The read counts only where the run did what the production test needs:
a discharge (mode 6) takes out below 3 V, module 0 is then selected alone
(mode 1) and its clock keeps toggling, and out settles within 5% of the
module's no-load voltage. That voltage comes from the stack-up equation
(4.5 V Boost Supply Architecture, section 3) with the run's own supply,
so a loop left closed (out held near its 4.5 V setting) or a dead module
(out left discharged) fails here.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bursts import MeasureError, mean, read_wave  # noqa: E402

NAMES = ["out", "mon", "vdd", "ck0", "ck1", "ck2", "ck3",
         "force", "en0", "en1", "en2", "en3", "monen", "bleed"]
CONTROLS = ["force", "en0", "en1", "en2", "en3", "monen", "bleed"]

# control pins of each mode, in the order of CONTROLS
DISCHARGE = (0, 0, 0, 0, 0, 1, 1)
MODULE0 = (1, 1, 0, 0, 0, 1, 0)

MON_RATIO = 12.0
DISCHARGED_V = 3.0

# no-load voltage: bottom-plate ratio of the drawn buckets, and the band
# that out must settle in
ALPHA = 0.009
VNL_BAND = 0.05

# read windows: three of READ_SPAN, READ_STEP apart, the last at the end
READ_SPAN = 1e-6
READ_STEP = 4e-6
OUT_DRIFT = 0.002
MON_SETTLED = 0.01
MON_STILL = 1e-4

# module clock edges, as shares of the supply, and the longest gap that
# still counts as toggling (a 2 MHz module clock has one every 250 ns)
EDGE_LOW = 0.3
EDGE_HIGH = 0.7
CLOCK_START = 1e-6
CLOCK_GAP = 1e-6


#----------------------------------------------------------------------
# equations
#----------------------------------------------------------------------
def no_load_voltage(vdd, alpha=ALPHA):
    """V_NL of one three-stage stack-up module with bottom-plate ratio alpha."""
    return (4 + 4 * alpha + alpha ** 2) / (1 + 3 * alpha + alpha ** 2) * vdd


def settled_tail(first, second, third, still=MON_STILL):
    """What is left of an exponential approach after three equal steps.

    Returns the distance from the third value to the limit that the three
    point to (Aitken's extrapolation). A series that does not close in
    steadily on one limit raises MeasureError, unless it moves by less
    than still (a share of the third value).
    """
    early, late = second - first, third - second
    if max(abs(early), abs(late)) <= still * abs(third):
        return abs(late)
    if early * late <= 0 or abs(late) >= abs(early):
        raise MeasureError(f"the monitor is not settling: steps of {early * 1e3:.3f} and {late * 1e3:.3f} mV")
    ratio = late / early
    return abs(late * ratio / (1 - ratio))


#----------------------------------------------------------------------
# waveforms
#----------------------------------------------------------------------
def edges(time, values, vdd, start, stop):
    """Times of the full swings of a clock between start and stop."""
    found = []
    state = None
    for index in range(len(time) - 1):
        level = values[index + 1]
        if level >= EDGE_HIGH * vdd:
            new = "high"
        elif level <= EDGE_LOW * vdd:
            new = "low"
        else:
            continue
        if state is not None and new != state and start <= time[index + 1] <= stop:
            found.append(time[index + 1])
        state = new
    return found


def mode_runs(time, columns):
    """Intervals of constant control pins, as (start, stop, levels)."""
    runs = []
    for index, t in enumerate(time):
        half = 0.5 * columns["vdd"][index]
        levels = tuple(int(columns[name][index] > half) for name in CONTROLS)
        if runs and runs[-1][2] == levels:
            runs[-1][1] = t
        else:
            runs.append([t, t, levels])
    return [tuple(run) for run in runs]


def selection(time, columns):
    """Starts of the last discharge and of the module 0 read, which must last to the end."""
    runs = mode_runs(time, columns)
    if runs[-1][2] != MODULE0:
        raise MeasureError("module 0 is not selected alone at the end of the run")
    before = [run for run in runs[:-1] if run[2] == DISCHARGE]
    if not before:
        raise MeasureError("no discharge (mode 6) before module 0 is selected")
    return before[-1][0], runs[-1][0]


#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
def measure(time, columns):
    discharged, start = selection(time, columns)
    stop = time[-1]
    if stop - start < 2 * READ_STEP + READ_SPAN:
        raise MeasureError(f"the read lasts {(stop - start) * 1e6:.2f} us, too short for three windows")

    emptied = [v for t, v in zip(time, columns["out"]) if discharged <= t < start]
    discharge_v = min(emptied) if emptied else columns["out"][0]
    if discharge_v >= DISCHARGED_V:
        raise MeasureError(f"out is at {discharge_v:.3f} V when module 0 starts, not discharged below {DISCHARGED_V:g} V")

    vdd = mean(time, columns["vdd"], stop - READ_SPAN, stop)
    module = edges(time, columns["ck0"], vdd, start, stop)
    marks = [start + CLOCK_START] + [t for t in module if t > start + CLOCK_START] + [stop]
    gap = max(later - earlier for earlier, later in zip(marks, marks[1:]))
    if gap > CLOCK_GAP:
        raise MeasureError(f"module 0's clock stands still for {gap * 1e6:.2f} us while it is selected")
    other = sum(len(edges(time, columns[name], vdd, start, stop)) for name in ("ck1", "ck2", "ck3"))

    ends = [stop - 2 * READ_STEP, stop - READ_STEP, stop]
    out = [mean(time, columns["out"], end - READ_SPAN, end) for end in ends]
    mon = [mean(time, columns["mon"], end - READ_SPAN, end) for end in ends]

    vnl = no_load_voltage(vdd)
    if abs(out[2] - vnl) > VNL_BAND * vnl:
        raise MeasureError(f"out settles at {out[2]:.3f} V, not within {VNL_BAND:.0%} of the module's V_NL of {vnl:.3f} V")
    if abs(out[2] - out[1]) > OUT_DRIFT * out[2]:
        raise MeasureError(f"out still moves by {abs(out[2] - out[1]) * 1e3:.1f} mV over the last {READ_STEP * 1e6:g} us")
    tail = settled_tail(*mon)
    if tail > MON_SETTLED * mon[2]:
        raise MeasureError(f"the monitor is {tail / mon[2]:.2%} from its final level, not settled to {MON_SETTLED:.0%}")

    return {
        "mon_err_pct": 100 * abs(MON_RATIO * mon[2] - out[2]) / out[2],
        "other_edges": other,
        "module_edges": len(module),
        "out_v": out[2],
        "mon_v": mon[2],
        "vnl_eq_v": vnl,
        "discharge_v": discharge_v,
        "mon_tail_pct": 100 * tail / mon[2],
    }


def check_run(folder):
    time, columns = read_wave(os.path.join(folder, "testmode.wave"), NAMES)
    return measure(time, columns)


def main(argv):
    if len(argv) != 1:
        print("usage: testmode.py  (reads testmode.wave in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = check_run(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
