#!/usr/bin/env python3
#----------------------------------------------------------------------
# rst_pin.py  rst_n levels at power-up against the buffer threshold
#----------------------------------------------------------------------
"""Figures of the rst_pin and startup benches.

A level is judged as a share of the switching threshold of a spare
sky130_fd_sc_hd__buf_1 at the supply of the same instant. The rst_pin
deck writes that threshold against the supply from a DC sweep
(threshold.wave); the startup deck, whose co-simulated logic allows one
analysis only, writes the spare's threshold along its transient.

While vdd is low the buffer's hvt PMOS cannot pull its first stage up
within the ramp, so the buffer's output rides on the capacitive split of
its drains until the buffer takes hold (near 1 V at ss, -40 C). ctrl's
flops have no state there either. The output is therefore judged from
the first instant at which it lies below a tenth of the threshold (the
buffer drives it low), and no later than the end of the ramp. The pin
itself is judged at every instant. ctrl's outputs pass the same kind of
buffer, so they must reach normal mode by the end of the ramp and hold it
to the end of the run.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bursts import MeasureError, mean, read_wave, sample, xhigh_tc_factor  # noqa: E402

PIN = ["vdd", "open", "open_out", "held", "idrive",
       "temperature", "sheet", "tramp", "tdrive", "trelease"]
STARTUP = ["vdd", "rst_n", "rst_out", "force", "en0", "en1", "en2", "en3", "monen", "bleed",
           "out", "reach", "pump_on", "threshold", "tramp"]
CONTROLS = ["force", "en0", "en1", "en2", "en3", "monen", "bleed"]

# normal mode, in the order of CONTROLS
NORMAL = (0, 1, 1, 1, 1, 0, 0)

# the drive window's last part, where the pull-down current is taken, and
# the span at the end over which a level must hold still
DRIVE_SPAN = 2e-6
DRIVE_GAP = 0.1e-6
STEADY_SPAN = 5e-6
STEADY_MOVE = 0.01

# share of the threshold below which the buffer's output counts as driven,
# and the lowest supply at which a threshold is taken
DRIVEN = 0.1
SUPPLY_FLOOR = 0.05


#----------------------------------------------------------------------
# threshold
#----------------------------------------------------------------------
def read_threshold(path):
    supply, columns = read_wave(path, ["threshold"])
    threshold = columns["threshold"]
    if any(not 0 < level < vdd for vdd, level in zip(supply, threshold)):
        raise MeasureError(f"{path}: a threshold outside its supply")
    return supply, threshold


def threshold_at(table, vdd):
    """The buffer's threshold at supply vdd from the DC table, None below it."""
    supply, threshold = table
    if vdd < supply[0]:
        return None
    if vdd > supply[-1]:
        raise MeasureError(f"supply of {vdd:.3f} V above the threshold table's {supply[-1]:.3f} V")
    for index in range(len(supply) - 1):
        if vdd <= supply[index + 1]:
            share = (vdd - supply[index]) / (supply[index + 1] - supply[index])
            return threshold[index] + share * (threshold[index + 1] - threshold[index])
    return threshold[-1]


def tracked_thresholds(vdd, tracked):
    """The spare's threshold along a transient, None below SUPPLY_FLOOR."""
    found = []
    for supply, level in zip(vdd, tracked):
        if supply < SUPPLY_FLOOR:
            found.append(None)
        elif not 0 < level < supply:
            raise MeasureError(f"a threshold of {level:.3f} V outside its supply of {supply:.3f} V")
        else:
            found.append(level)
    return found


def shares(time, level, thresholds):
    """(time, level over threshold) wherever the buffer has a threshold."""
    return [(t, value / threshold) for t, value, threshold in zip(time, level, thresholds)
            if threshold is not None]


#----------------------------------------------------------------------
# levels
#----------------------------------------------------------------------
def pin_share(time, pin, thresholds):
    """Largest share of the threshold that the pin reaches."""
    found = shares(time, pin, thresholds)
    if not found:
        raise MeasureError(f"the supply never reaches {SUPPLY_FLOOR:g} V")
    return max(value for _, value in found)


def driven_low(time, out, thresholds, ramp_end):
    """First instant at which the buffer drives its output low, at the latest the ramp's end."""
    for t, value in shares(time, out, thresholds):
        if value < DRIVEN or t >= ramp_end:
            return t
    raise MeasureError("the run ends before the supply ramp")


def output_share(time, out, thresholds, ramp_end):
    """Largest share of the threshold at the buffer's output once it is driven."""
    start = driven_low(time, out, thresholds, ramp_end)
    return max(value for t, value in shares(time, out, thresholds) if t >= start)


def steady_level(time, values, scale):
    """Level at the end, which must hold within STEADY_MOVE of scale over STEADY_SPAN."""
    if time[-1] - time[0] < STEADY_SPAN:
        raise MeasureError("run shorter than the steady span")
    span = [v for t, v in zip(time, values) if t >= time[-1] - STEADY_SPAN]
    end = values[-1]
    if max(span) - min(span) > STEADY_MOVE * scale and end < scale:
        raise MeasureError(f"the level still moves by {1e3 * (max(span) - min(span)):.1f} mV "
                           f"over the last {STEADY_SPAN * 1e6:g} us")
    return end


def wrong_outputs(columns, index):
    """ctrl outputs out of their normal-mode level at sample index, against half the supply."""
    half = 0.5 * columns["vdd"][index]
    return {name for name, level in zip(CONTROLS, NORMAL) if int(columns[name][index] > half) != level}


def normal_mode(time, columns, ramp_end):
    """ctrl outputs that leave normal mode after the ramp, and the instant from which all hold it.

    Before the buffers can drive, the outputs follow their drains' split,
    so normal mode must hold from some instant no later than the ramp's end
    to the end of the run.
    """
    last_wrong = None
    late = set()
    for index, t in enumerate(time):
        wrong = wrong_outputs(columns, index)
        if wrong:
            last_wrong = index
            if t >= ramp_end:
                late |= wrong
    if last_wrong is None:
        return late, time[0]
    return late, time[min(last_wrong + 1, len(time) - 1)]


#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
def pin_figures(time, columns, table):
    """Levels as shares of the threshold, and the pull-down current.

    ngspice drops the pull-down's temperature coefficient, so the steady
    level and the current take the kit's tc back where it makes them
    worse: the resistance rises in the cold and falls in the heat.
    """
    vdd = columns["vdd"]
    ramp_end = columns["tramp"][-1]
    drive, release = columns["tdrive"][-1], columns["trelease"][-1]
    if not ramp_end < drive < release - DRIVE_SPAN - DRIVE_GAP < time[-1] - STEADY_SPAN:
        raise MeasureError("ramp, drive, release and the steady span do not follow each other")
    factor = xhigh_tc_factor(columns["temperature"][-1], columns["sheet"][-1])
    thresholds = [threshold_at(table, supply) for supply in vdd]
    final = thresholds[-1]

    ramp = max(pin_share(time, columns["open"], thresholds),
               output_share(time, columns["open_out"], thresholds, ramp_end))
    drive_vdd = sample(time, vdd, driven_low(time, columns["open_out"], thresholds, ramp_end))
    leak = steady_level(time, columns["open"], final)

    current = mean(time, columns["idrive"], release - DRIVE_GAP - DRIVE_SPAN, release - DRIVE_GAP)
    if current <= 0:
        raise MeasureError("no current into the driven pin")
    driven = mean(time, columns["held"], release - DRIVE_GAP - DRIVE_SPAN, release - DRIVE_GAP)
    if driven < 0.5 * vdd[-1]:
        raise MeasureError(f"the driven pin sits at {driven:.3f} V, not high")
    released = [t for t, v in zip(time, columns["held"]) if t > release and v < final]
    held = columns["held"][-1]

    figures = {
        "ramp_level_pct": 100 * ramp,
        "leak_level_pct": 100 * leak * max(1.0, factor) / final,
        "release_level_pct": 100 * held / final,
        "pulldown_na": 1e9 * current / min(1.0, factor),
        "driven_drop_mv": 1e3 * (vdd[-1] - driven),
        "drive_vdd_v": drive_vdd,
        "threshold_v": final,
    }
    if released:
        figures["release_us"] = 1e6 * (released[0] - release)
    return figures


def first_stop(time, columns):
    """First instant with pump_on low once out is at its setting, which ends the run.

    reach is the level at which the deck counts out as at its setting.
    """
    reached = [t for t, out, reach in zip(time, columns["out"], columns["reach"]) if out >= reach]
    if not reached:
        raise MeasureError("out never reaches its setting")
    for t, level, vdd in zip(time, columns["pump_on"], columns["vdd"]):
        if t >= reached[0] and level < 0.5 * vdd:
            if time[-1] - t > 10e-9:
                raise MeasureError(f"the run goes on {1e9 * (time[-1] - t):.0f} ns past the loop's first stop")
            return t
    raise MeasureError("the loop never stops the pumps after out reaches its setting")


def startup_figures(time, columns):
    vdd = columns["vdd"]
    ramp_end = columns["tramp"][-1]
    stop = first_stop(time, columns)
    thresholds = tracked_thresholds(vdd, columns["threshold"])
    level = max(pin_share(time, columns["rst_n"], thresholds),
                output_share(time, columns["rst_out"], thresholds, ramp_end))
    drive_vdd = sample(time, vdd, driven_low(time, columns["rst_out"], thresholds, ramp_end))
    wrong, normal = normal_mode(time, columns, ramp_end)
    return {
        "rst_level_pct": 100 * level,
        "mode_faults": len(wrong),
        "drive_vdd_v": drive_vdd,
        "normal_vdd_v": sample(time, vdd, normal),
        "stop_us": 1e6 * stop,
    }


#----------------------------------------------------------------------
# command line
#----------------------------------------------------------------------
def main(argv):
    usage = "usage: rst_pin.py pin | rst_pin.py startup  (reads $SIGNOFF_DIR)"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if len(argv) == 2 and argv[1] == "pin":
            table = read_threshold(os.path.join(folder, "threshold.wave"))
            time, columns = read_wave(os.path.join(folder, "rst_pin.wave"), PIN)
            figures = pin_figures(time, columns, table)
        elif len(argv) == 2 and argv[1] == "startup":
            time, columns = read_wave(os.path.join(folder, "startup.wave"), STARTUP)
            figures = startup_figures(time, columns)
        else:
            print(usage, file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"rst_pin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
