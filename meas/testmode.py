#!/usr/bin/env python3
#----------------------------------------------------------------------
# testmode.py  monitor read of one module in test mode
#----------------------------------------------------------------------
"""Figures of the testmode bench, read from testmode.wave.

The read counts only where the run did what the production test needs:
a discharge (mode 6) leaves out and 12 mon below 3 V, module 0 is then
selected alone (mode 1) and its clock keeps toggling, and out settles
within 5% of the module's no-load voltage. That voltage comes from the
stack-up equation (4.5 V Boost Supply Architecture, section 3) with the
run's own supply, so a loop left closed (out held near its 4.5 V setting)
or a dead module (out left discharged) fails here.

The tester reads the monitor three times, each a mean over READ_SPAN,
READ_STEP apart, the first READ_FIRST after module 0 is selected, once
out has settled. The monitor still settles behind its tap's 1 MOhm and
the tester's input, with one time constant, so its final level is
extrapolated from the three reads.
"""

import math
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

# reads: three means of READ_SPAN, READ_STEP apart, the first ending
# READ_FIRST after module 0 is selected; out must have settled to within
# OUT_SETTLED between the first and the last, and the monitor's remaining
# lag may be at most MON_TAIL of its read
READ_FIRST = 9e-6
READ_STEP = 4e-6
READ_SPAN = 1e-6
OUT_SETTLED = 1e-3
MON_TAIL = 0.2
MON_STILL = 1e-4

# a run that stops on its last read may end a rounding error before it
END_SLACK = 1e-9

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


def settled_level(first, second, third, still=MON_STILL):
    """Limit of an exponential approach from three values at equal steps.

    Aitken's extrapolation. A series that does not close in steadily on
    one limit raises MeasureError, unless it moves by less than still (a
    share of the third value), when the third value is the limit.
    """
    early, late = second - first, third - second
    if max(abs(early), abs(late)) <= still * abs(third):
        return third
    if early * late <= 0 or abs(late) >= abs(early):
        raise MeasureError(f"the monitor is not settling: steps of {early * 1e3:.3f} and {late * 1e3:.3f} mV")
    ratio = late / early
    return third + late * ratio / (1 - ratio)


def settled_tail(first, second, third, still=MON_STILL):
    """Distance from the third of three values to the limit that they point to."""
    early, late = second - first, third - second
    if max(abs(early), abs(late)) <= still * abs(third):
        return abs(late)
    return abs(settled_level(first, second, third, still) - third)


def time_constant(first, second, third, step):
    """Time constant of the exponential through three values step apart."""
    early, late = second - first, third - second
    if early * late <= 0 or abs(late) >= abs(early):
        raise MeasureError("the three reads do not follow one exponential")
    return step / math.log(early / late)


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
def level_before(time, values, at):
    """Last value written before a time."""
    earlier = [value for t, value in zip(time, values) if t < at]
    if not earlier:
        raise MeasureError(f"no point before {at * 1e6:.3f} us")
    return earlier[-1]


def measure(time, columns):
    _, start = selection(time, columns)
    ends = [start + READ_FIRST + k * READ_STEP for k in range(3)]
    stop = time[-1]
    if stop < ends[-1] - END_SLACK:
        raise MeasureError(f"the read lasts {(stop - start) * 1e6:.2f} us, too short for the third read "
                           f"at {(ends[-1] - start) * 1e6:g} us")
    ends[-1] = min(ends[-1], stop)

    out_start = level_before(time, columns["out"], start)
    mon_start = MON_RATIO * level_before(time, columns["mon"], start)
    if out_start >= DISCHARGED_V or mon_start >= DISCHARGED_V:
        raise MeasureError(f"out at {out_start:.3f} V and 12 mon at {mon_start:.3f} V when module 0 starts, "
                           f"not discharged below {DISCHARGED_V:g} V")

    vdd = mean(time, columns["vdd"], ends[-1] - READ_SPAN, ends[-1])
    module = edges(time, columns["ck0"], vdd, start, stop)
    marks = [start + CLOCK_START] + [t for t in module if t > start + CLOCK_START] + [stop]
    gap = max(later - earlier for earlier, later in zip(marks, marks[1:]))
    if gap > CLOCK_GAP:
        raise MeasureError(f"module 0's clock stands still for {gap * 1e6:.2f} us while it is selected")
    other = sum(len(edges(time, columns[name], vdd, start, stop)) for name in ("ck1", "ck2", "ck3"))

    out = [mean(time, columns["out"], end - READ_SPAN, end) for end in ends]
    mon = [mean(time, columns["mon"], end - READ_SPAN, end) for end in ends]

    vnl = no_load_voltage(vdd)
    if abs(out[2] - vnl) > VNL_BAND * vnl:
        raise MeasureError(f"out settles at {out[2]:.3f} V, not within {VNL_BAND:.0%} of the module's V_NL of {vnl:.3f} V")
    if abs(out[2] - out[0]) > OUT_SETTLED * out[2]:
        raise MeasureError(f"out still moves by {abs(out[2] - out[0]) * 1e3:.1f} mV over the reads")
    read = settled_level(*mon)
    tail = abs(read - mon[2])
    if tail > MON_TAIL * read:
        raise MeasureError(f"the monitor is {tail / read:.1%} from its final level at the last read, "
                           f"more than the {MON_TAIL:.0%} that the extrapolation may bridge")
    tau = time_constant(*mon, READ_STEP) if tail > 0 else 0.0

    return {
        "mon_err_pct": 100 * abs(MON_RATIO * read - out[2]) / out[2],
        "other_edges": other,
        "module_edges": len(module),
        "out_v": out[2],
        "mon_v": read,
        "mon_last_v": mon[2],
        "vnl_eq_v": vnl,
        "vdd_v": vdd,
        "discharge_v": out_start,
        "discharge_mon_v": mon_start,
        "mon_tail_pct": 100 * tail / read,
        "mon_tau_us": 1e6 * tau,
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
