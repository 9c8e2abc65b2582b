#----------------------------------------------------------------------
# load_line.py  pump module fit and stack-up equations
#----------------------------------------------------------------------
"""Load-line fit, bucket parasitics and the stack-up equations of a pump module."""

import math
import re

# a module transfers twice in each 2 MHz period
MODULE_CLOCK = 2e6
TRANSFER_RATE = 2 * MODULE_CLOCK

# fit points taken within this share of the target current
BAND_LOW = 0.4
BAND_HIGH = 2.0

TABLE_VOLTS = (0.0, 1.0, 2.0, 3.0, 4.0)
BUCKET = re.compile(r"^([tb])([123])_([ab])$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FitError(Exception):
    pass


#----------------------------------------------------------------------
# numbers
#----------------------------------------------------------------------
def spice_number(text):
    """A SPICE number with its scale suffix, such as 6.4759e-13 or 14.5p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise FitError(f"not a number: {text!r}")
    value = float(match[1]) * SUFFIX.get(match[2] or "", 1.0)
    if not math.isfinite(value):
        raise FitError(f"not a finite number: {text!r}")
    return value


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform from start to stop, by the trapezoidal rule."""
    if stop <= start:
        raise FitError(f"empty window {start:g} to {stop:g} s")
    if not time or time[0] > start or time[-1] < stop:
        raise FitError(f"window {start:g} to {stop:g} s lies outside the run")

    def at(t):
        for k in range(1, len(time)):
            if time[k] >= t:
                share = (t - time[k - 1]) / (time[k] - time[k - 1])
                return values[k - 1] + share * (values[k] - values[k - 1])
        return values[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(time, values) if start < t < stop] + [(stop, at(stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


#----------------------------------------------------------------------
# load line
#----------------------------------------------------------------------
class LoadLine:
    def __init__(self, vnl, req, points):
        self.vnl = vnl
        self.req = req
        self.points = points

    def current(self, volts):
        return max(0.0, (self.vnl - volts) / self.req)

    def volts(self, amps):
        return self.vnl - amps * self.req


def fit_load_line(points, target):
    """V_NL and Req from (out, current) pairs held around the target current.

    Only points within BAND_LOW to BAND_HIGH of the target are used, and
    at least one must lie on each side of it, so that the line is read
    where the model is judged and not from a bent end of the curve.
    """
    if target <= 0:
        raise FitError("the target current must be positive")
    for volts, amps in points:
        if not (math.isfinite(volts) and math.isfinite(amps)):
            raise FitError("a fit point is not a finite number")
    used = sorted((v, i) for v, i in points if BAND_LOW * target <= i <= BAND_HIGH * target)
    below = [p for p in used if p[1] < target]
    above = [p for p in used if p[1] > target]
    if len(used) < 2 or not below or not above:
        shown = ", ".join(f"{i * 1e6:.2f} uA at {v:.3f} V" for v, i in sorted(points))
        raise FitError(f"no fit points on both sides of {target * 1e6:.2f} uA: {shown}")
    count = len(used)
    mean_v = sum(v for v, _ in used) / count
    mean_i = sum(i for _, i in used) / count
    spread = sum((v - mean_v) ** 2 for v, _ in used)
    if spread <= 0:
        raise FitError("the fit points share one voltage")
    slope = sum((v - mean_v) * (i - mean_i) for v, i in used) / spread
    if slope >= 0:
        raise FitError(f"the current rises with out ({slope:g} A/V), so the module does not pump")
    req = -1.0 / slope
    vnl = mean_v + mean_i * req
    return LoadLine(vnl, req, used)


def next_hold(points, target, step):
    """Out voltage of one more fit hold, or None once the band has points on both sides of the target.

    A module weaker than the equation gives less than the target at every
    hold, so the next one goes a step lower, and a stronger one a step
    higher. Holds on both sides that miss the band are split.
    """
    used = [i for _, i in points if BAND_LOW * target <= i <= BAND_HIGH * target]
    if any(i < target for i in used) and any(i > target for i in used):
        return None
    short = [v for v, i in points if i < target]
    over = [v for v, i in points if i > target]
    if not over:
        return min(v for v, _ in points) - step
    if not short:
        return max(v for v, _ in points) + step
    return (min(short) + max(over)) / 2


def low_out_gains(table, line):
    """Measured current over the load line's at each of 0, 1, 2, 3 and 4 V."""
    gains = []
    for volts in TABLE_VOLTS:
        if volts not in table:
            raise FitError(f"no low-out point at {volts:g} V")
        amps = table[volts]
        if not math.isfinite(amps):
            raise FitError(f"the low-out point at {volts:g} V is not a finite number")
        expected = line.current(volts)
        if expected <= 0:
            raise FitError(f"the load line gives no current at {volts:g} V")
        gains.append(amps / expected)
    return gains


def interpolate_at(points, target):
    """Value at the target current, straight between the two points that bracket it.

    points holds (current, value) pairs in any order.
    """
    ordered = sorted(points)
    for (i0, v0), (i1, v1) in zip(ordered, ordered[1:]):
        if i0 <= target <= i1 and i1 > i0:
            return v0 + (v1 - v0) * (target - i0) / (i1 - i0)
    raise FitError(f"no two points bracket {target * 1e6:.2f} uA")


#----------------------------------------------------------------------
# stack-up equations
#----------------------------------------------------------------------
def vnl_equation(alpha, vdd):
    """No-load voltage of a three-stage stack-up with bottom-plate ratio alpha."""
    return (4 + 4 * alpha + alpha ** 2) / (1 + 3 * alpha + alpha ** 2) * vdd


def req_equation(bucket, rate=TRANSFER_RATE):
    """Req = 3/(f C) of one module."""
    return 3.0 / (rate * bucket)


def efficiency_equation(vout, vnl, vdd):
    """Efficiency of a stack-up pump at vout from its no-load voltage.

    eta = Vout (V_NL - Vout) / (4 VDD (4 VDD - Vout)), eq. (7) of "A
    1.5-to-5 V Converter for a Battery-Powered Activity-Dependent
    Intracortical Microstimulation SoC", section III.
    """
    for value in (vout, vnl, vdd):
        if not math.isfinite(value):
            raise FitError("efficiency needs finite voltages")
    if vdd <= 0 or vout <= 0:
        raise FitError("efficiency needs a positive output and supply")
    # A weak module's fitted V_NL can lie above 4 VDD, because its line is
    # read from holds far below the no-load end; the equation still applies.
    if not (vout < vnl and vout < 4 * vdd):
        raise FitError(f"the output {vout:.3f} V must lie below V_NL {vnl:.3f} V and 4 VDD {4 * vdd:.3f} V")
    return vout * (vnl - vout) / (4 * vdd * (4 * vdd - vout))


def stackup_efficiency(vout, iout, vdd, alpha, bucket, rate=TRANSFER_RATE):
    """Efficiency of one module from charge accounting over a transfer.

    A transfer of q into out draws 4 q from the supply, and the bottom
    plates of the three buckets charge to vdd, t1 and t2 and are dumped to
    ground in the next charge phase. t1 and t2 are taken a third and two
    thirds of the way from vdd to out.
    """
    if vout <= 0 or iout <= 0 or vdd <= 0:
        raise FitError("efficiency needs a positive output, current and supply")
    step = (vout - vdd) / 3
    t1, t2 = vdd + step, vdd + 2 * step
    supply = 4 * iout + rate * alpha * bucket * (2 * t1 + 3 * t2 + vdd)
    return vout * iout / (vdd * supply)


def settled_output(mean, first, last, span, tau):
    """Output the run is settling to, from its mean and its drift over the window.

    For a first-order settle v + tau dv/dt is the final value at every
    instant, so its mean over the window is the mean of v plus tau times
    the mean slope, (last - first)/span.
    """
    if span <= 0 or tau < 0:
        raise FitError("the window and the time constant must be positive")
    return mean + tau * (last - first) / span


#----------------------------------------------------------------------
# buckets in the extracted netlist
#----------------------------------------------------------------------
class Bucket:
    def __init__(self, name):
        self.name = name
        self.units = []
        self.across = 0.0
        self.bottom = 0.0


def subckt_lines(text, cell):
    """The lines of one subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends\b", joined)
    if not match:
        raise FitError(f"no subcircuit {cell} in the netlist")
    return [line.strip() for line in match[1].split("\n") if line.strip() and not line.strip().startswith("*")]


def buckets(text, cell="pump_module"):
    """The six buckets of a module: MIM units, capacitance across them and on the bottom plate.

    A bucket k of half h is the MIM units between t<k>_<h> and b<k>_<h>.
    Capacitors between the two plates add to it, and every other capacitor
    on the bottom plate is its bottom-plate parasitic.
    """
    found = {f"{k}_{h}": Bucket(f"{k}_{h}") for k in "123" for h in "ab"}
    for line in subckt_lines(text, cell):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and len(words) >= 4 and words[3].lower() == MIM:
            top, bottom = words[1], words[2]
            high, low = BUCKET.match(top), BUCKET.match(bottom)
            if high and low and high[1] == "t" and low[1] == "b" and high.groups()[1:] == low.groups()[1:]:
                size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
                try:
                    unit = (spice_number(size["w"]), spice_number(size["l"]), spice_number(size.get("m", "1")))
                except KeyError:
                    raise FitError(f"MIM unit without w or l: {line}")
                found[f"{high[2]}_{high[3]}"].units.append(unit)
        elif kind == "c":
            if len(words) < 4:
                raise FitError(f"capacitor line too short: {line}")
            nodes, value = words[1:3], spice_number(words[3])
            for node, other in (nodes, nodes[::-1]):
                match = BUCKET.match(node)
                if not match or match[1] != "b":
                    continue
                bucket = found[f"{match[2]}_{match[3]}"]
                if other == f"t{match[2]}_{match[3]}":
                    bucket.across += value
                else:
                    bucket.bottom += value
    empty = [name for name, bucket in found.items() if not bucket.units]
    if empty:
        raise FitError(f"no MIM units on bucket {', '.join(empty)}")
    return found


def bottom_plate_ratio(found, mim):
    """Mean over the buckets of bottom-plate parasitic over bucket capacitance.

    mim maps a bucket's name to the capacitance of its MIM units at the corner.
    """
    ratios = [bucket.bottom / bucket_capacitance(bucket, mim) for bucket in found.values()]
    return sum(ratios) / len(ratios)


def bucket_capacitance(bucket, mim):
    """MIM units and the capacitance across the plates."""
    if bucket.name not in mim or mim[bucket.name] <= 0:
        raise FitError(f"no MIM capacitance for bucket {bucket.name}")
    return mim[bucket.name] + bucket.across


def nominal_mim(found, density=2e-15):
    """MIM capacitance of each bucket from its area alone, F/um2."""
    return {name: sum(density * w * l * m for w, l, m in bucket.units) for name, bucket in found.items()}
