#!/usr/bin/env python3
#----------------------------------------------------------------------
# module_charge.py  charge per switch of one module near no load
#----------------------------------------------------------------------
"""Charge through every switch of one extracted pump module with out held.

A charge taken from a stacked net costs the output a third of itself on
t1 (and b2), two thirds on t2 (and b3) and all of it on t3, while charge
taken from out or a well costs all of it at any time. Charge taken while
a half charges or floats is made up from the supply in the next charge
phase, so it costs supply current but no output voltage. The sum of
these weighted charges is therefore close to the current that the module
draws from out when out is held at eq. (1)'s no-load voltage.
"""

import bisect
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import load_line  # noqa: E402
import model_bench  # noqa: E402
import stress  # noqa: E402

CELL = "pump_module"
PERIOD = 500e-9
SETTLE_PERIODS = 8
WINDOW_PERIODS = 4
PERIOD_SLIP = 1e-9

# pumped nets of the module, and the ports whose charge is counted
PUMPED = re.compile(r"^(t[123]|b[123]|well)_[ab]$")
PORTS = ("vdd", "out")
PHASES = ("charge_a", "nstack_a", "charge_b", "nstack_b")
HALVES = ("a", "b")
TERMINALS = "dgsb"

# limits of a run that counts as periodic and balanced
DRIFT_SHARE = 0.05
DRIFT_FLOOR = 0.1e-6
BALANCE_SHARE = 0.02
NODE_RESIDUAL = 20e-15
TOP_PATHS = 12

SPICE_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                          r"IC on non-existent node|failed!|no such vector|unable to open|is not a valid|"
                          r"^undefined parameter|too (few|many) parameters")


class ChargeError(Exception):
    pass


#----------------------------------------------------------------------
# netlist
#----------------------------------------------------------------------
def joined_lines(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def is_mos(words):
    return len(words) > 5 and words[0][0] in "xX" and "fet" in words[5].lower()


def accounted(net):
    return bool(PUMPED.match(net)) or net in PORTS


def sensed_netlist(text, cell=CELL):
    """The netlist with a 0 V source in series with every MOS terminal on an accounted net.

    Returns the new text and the terminals as (device, terminal, net, source).
    The source's current is the current from the net into the terminal.
    """
    lines = joined_lines(text)
    output, terminals = [], []
    inside = found = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif head == ".ends" and inside:
            inside = False
        elif inside and words and head[0] == "x" and not is_mos(words):
            model = next((w for w in words[1:] if "=" not in w and w.lower().startswith("sky130")), None)
            if model is None:
                raise ChargeError(f"{cell} is not flat: {line.strip()}")
        elif inside and is_mos(words):
            device = words[0].lower()
            nets = words[1:5]
            for letter, net in zip(TERMINALS, list(nets)):
                if not accounted(net.lower()):
                    continue
                node = f"sense_{device}_{letter}"
                source = f"vsense_{device}_{letter}"
                nets[TERMINALS.index(letter)] = node
                output.append(f"{source} {net} {node} 0")
                terminals.append((device, letter, net.lower(), source))
            line = " ".join([words[0]] + nets + words[5:])
        output.append(line)
    if not found:
        raise ChargeError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise ChargeError(f"subcircuit {cell} has no .ends")
    if not terminals:
        raise ChargeError(f"no MOS terminal of {cell} lies on a pumped net")
    return "\n".join(output) + "\n", terminals


def extracted_devices(text, cell=CELL):
    """MOS of the module as name -> (model, drain, gate, source, bulk)."""
    devices = {}
    for line in load_line.subckt_lines(text, cell):
        words = line.split()
        if is_mos(words):
            devices[words[0].lower()] = (words[5].lower(), *(w.lower() for w in words[1:5]))
    return devices


def schematic_names(extracted, schematic):
    """Schematic name of each extracted device, matched on model, gate, bulk and channel nets.

    schematic holds (name, class, polarity, drain, gate, source, bulk)
    tuples as meas/stress.py flattens them. An extracted device that
    matches no schematic device, or more than one, keeps its own name.
    """
    keys = {}
    for name, kind, polarity, drain, gate, source, bulk in schematic:
        keys.setdefault((kind, polarity, gate, bulk, frozenset((drain, source))), []).append(name)
    names = {}
    for device, (model, drain, gate, source, bulk) in extracted.items():
        kind, polarity = stress.device_class(model), "p" if "pfet" in model else "n"
        match = keys.get((kind, polarity, gate, bulk, frozenset((drain, source))), [])
        names[device] = match[0].lstrip("x") if len(match) == 1 else device
    return names


def capacitors(text, cell=CELL):
    """Capacitors with one plate on a pumped net, as (net, other, farads).

    The MIM units and a bucket's own plate-to-plate capacitance are the
    bucket, and the other capacitors on a bottom plate are the parasitic
    that eq. (1) already holds; both are left out.
    """
    found = []
    for line in load_line.subckt_lines(text, cell):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        one, two = words[1].lower(), words[2].lower()
        value = load_line.spice_number(words[3])
        for net, other in ((one, two), (two, one)):
            match = PUMPED.match(net)
            if not match or net.startswith("b"):
                continue
            if net.startswith("t") and other == "b" + net[1:]:
                continue
            found.append((net, other, value))
    return found


#----------------------------------------------------------------------
# waveforms
#----------------------------------------------------------------------
def current_name(source):
    return f"i(v.xdut.{source})"


def normalise(columns):
    """Vector names as i(name) for source branches and v(node) for nodes."""
    named = {}
    for name, values in columns.items():
        if name.endswith("#branch"):
            name = f"i({name[:-len('#branch')]})"
        elif not name.startswith(("i(", "v(")):
            name = f"v({name})"
        named[name] = values
    return named


def column(columns, name):
    if name not in columns:
        raise ChargeError(f"no vector {name} in the run")
    return columns[name]


def cumulative(time, values):
    total, out = 0.0, [0.0]
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        total += (t1 - t0) * (v0 + v1) / 2
        out.append(total)
    return out


def at(time, values, t):
    """Value at t, straight between samples."""
    if t < time[0] or t > time[-1]:
        raise ChargeError(f"{t:g} s lies outside the run")
    k = bisect.bisect_left(time, t)
    if time[k] == t:
        return values[k]
    share = (t - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def crossings(time, values, level):
    """Times at which values cross level, with "rise" or "fall"."""
    found = []
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            found.append((t, "rise" if v1 > v0 else "fall"))
    return found


#----------------------------------------------------------------------
# intervals of the period
#----------------------------------------------------------------------
EVENT_NAMES = {
    ("nstack_a", "fall"): "a stacks", ("nstack_a", "rise"): "a leaves stack",
    ("charge_a", "rise"): "a charges", ("charge_a", "fall"): "a ends charge",
    ("nstack_b", "fall"): "b stacks", ("nstack_b", "rise"): "b leaves stack",
    ("charge_b", "rise"): "b charges", ("charge_b", "fall"): "b ends charge",
}


def window(time, columns, vdd, settle, periods, period=PERIOD):
    """Start and stop of whole periods, between rises of charge_a from the first after settle.

    The rises must lie one clock period apart, within PERIOD_SLIP.
    """
    rises = [t for t, edge in crossings(time, column(columns, "v(xdut.charge_a)"), vdd / 2)
             if edge == "rise" and t >= settle]
    if len(rises) < periods + 1:
        raise ChargeError(f"charge_a rises {len(rises)} times after {settle * 1e6:g} us, "
                          f"fewer than the {periods + 1} that {periods} periods need")
    start, stop = rises[0], rises[periods]
    for earlier, later in zip(rises, rises[1:periods + 1]):
        if abs(later - earlier - period) > PERIOD_SLIP:
            raise ChargeError(f"charge_a rises {(later - earlier) * 1e9:.3f} ns apart at {earlier * 1e6:.4f} us, "
                              f"not one period of {period * 1e9:g} ns")
    return start, stop


def intervals(time, columns, vdd, start, stop, periods):
    """Intervals of the window as (t0, t1, label), each opened by one phase edge.

    Every label must occur once in each period, so a window whose phase
    order changes, or that holds a start, fails.
    """
    events = []
    for phase in PHASES:
        for t, edge in crossings(time, column(columns, f"v(xdut.{phase})"), vdd / 2):
            if start <= t < stop:
                events.append((t, EVENT_NAMES[(phase, edge)]))
    events.sort()
    if not events or events[0][0] - start > 1e-12:
        raise ChargeError("the window does not open on a phase edge")
    counts = {}
    for _, label in events:
        counts[label] = counts.get(label, 0) + 1
    odd = {label: n for label, n in counts.items() if n != periods}
    if odd or len(counts) != len(EVENT_NAMES):
        raise ChargeError(f"phase edges are not once a period in the window: {counts}")
    bounds = [t for t, _ in events] + [stop]
    return [(bounds[k], bounds[k + 1], label) for k, (_, label) in enumerate(events)]


def half_state(columns, time, t, vdd, half):
    if at(time, column(columns, f"v(xdut.charge_{half})"), t) > vdd / 2:
        return "charge"
    if at(time, column(columns, f"v(xdut.nstack_{half})"), t) < vdd / 2:
        return "stack"
    return "float"


def weight(net, states):
    """Share of a charge taken from net that the module fails to deliver to out."""
    if net == "out" or net.startswith("well_"):
        return 1.0
    match = PUMPED.match(net)
    if not match:
        return 0.0
    if states[net[-1]] != "stack":
        return 0.0
    level = int(net[1])
    if net.startswith("b"):
        level -= 1
    return level / 3.0


#----------------------------------------------------------------------
# accounting
#----------------------------------------------------------------------
def account(time, columns, terminals, names, caps, vdd, start, stop, periods):
    """Charges per period: each terminal in each interval, the ports, and the balances."""
    spans = intervals(time, columns, vdd, start, stop, periods)
    states = {}
    for t0, t1, label in spans:
        middle = (t0 + t1) / 2
        states.setdefault(label, {h: half_state(columns, time, middle, vdd, h) for h in HALVES})

    def charge(values, t0, t1):
        return at(time, values, t1) - at(time, values, t0)

    rows = {}
    nodes = {}
    for device, letter, net, source in terminals:
        integral = cumulative(time, column(columns, current_name(source)))
        per = {}
        for t0, t1, label in spans:
            per[label] = per.get(label, 0.0) + charge(integral, t0, t1) / periods
        name = names.get(device, device)
        key = (name, letter, net)
        if key in rows:
            for label, q in per.items():
                rows[key][label] += q
        else:
            rows[key] = per
        nodes[net] = nodes.get(net, 0.0) + sum(per.values())

    # parasitic capacitors of pumped nets, from the voltages across them
    cap_rows = {}
    for net, other, farads in caps:
        mine = column(columns, f"v(xdut.{net})")
        theirs = None if other in ("vss", "0", "vdd") else column(columns, f"v(xdut.{other})" if other != "out" else "v(out)")
        per = {}
        for t0, t1, label in spans:
            step = at(time, mine, t1) - at(time, mine, t0)
            if theirs is not None:
                step -= at(time, theirs, t1) - at(time, theirs, t0)
            per[label] = per.get(label, 0.0) + farads * step / periods
        key = (f"c({net},{other})", "c", net)
        if key in cap_rows:
            for label, q in per.items():
                cap_rows[key][label] += q
        else:
            cap_rows[key] = per

    supply = -charge(cumulative(time, column(columns, "i(vsup)")), start, stop) / periods
    delivered = charge(cumulative(time, column(columns, "i(vhold)")), start, stop) / periods
    losses = {}
    for key, per in list(rows.items()) + list(cap_rows.items()):
        losses[key] = sum(weight(key[2], states[label]) * q for label, q in per.items())
    return {"spans": spans, "states": states, "rows": rows, "caps": cap_rows, "nodes": nodes,
            "supply": supply, "delivered": delivered, "losses": losses,
            "labels": [label for _, _, label in spans[:len(EVENT_NAMES)]]}


def worst_paths(losses, count=TOP_PATHS):
    """Paths by the charge they cost at out, largest first, ties by name."""
    return sorted(losses.items(), key=lambda item: (-item[1], item[0]))[:count]


def group_by_device(losses):
    """Loss of each device (or capacitor) summed over its terminals."""
    grouped = {}
    for (name, _, _), value in losses.items():
        grouped[name] = grouped.get(name, 0.0) + value
    return grouped


def drift(time, values, start, stop):
    """Mean of the first and of the second half of the window."""
    middle = (start + stop) / 2
    return (load_line.window_mean(time, values, start, middle),
            load_line.window_mean(time, values, middle, stop))


def check_balance(result):
    """Fails a run whose port charges are not the sum of the terminals on them."""
    for what, port, total in (("supply", "vdd", result["supply"]), ("out", "out", -result["delivered"])):
        summed = result["nodes"].get(port, 0.0)
        scale = max(abs(total), abs(summed), 1e-15)
        if abs(summed - total) > BALANCE_SHARE * scale + NODE_RESIDUAL:
            raise ChargeError(f"{what} charge {total * 1e12:.4f} pC a period, its terminals {summed * 1e12:.4f} pC")


#----------------------------------------------------------------------
# report
#----------------------------------------------------------------------
def table(result, period=PERIOD):
    """Lines of the per-interval table, charge in pC a period."""
    labels = result["labels"]
    lines = ["interval states: " + "; ".join(
        f"{label} (a {result['states'][label]['a']}, b {result['states'][label]['b']})" for label in labels)]
    head = f"{'path':<34} {'net':<8}" + "".join(f" {label:>15}" for label in labels) + f" {'uA at out':>10}"
    lines.append(head)
    everything = list(result["rows"].items()) + list(result["caps"].items())
    for (name, letter, net), per in sorted(everything, key=lambda item: (item[0][2], item[0][0], item[0][1])):
        cells = "".join(f" {per[label] * 1e12:15.4f}" for label in labels)
        cost = result["losses"][(name, letter, net)] / period * 1e6
        lines.append(f"{name + '.' + letter:<34} {net:<8}{cells} {cost:10.4f}")
    return lines


#----------------------------------------------------------------------
# ngspice
#----------------------------------------------------------------------
def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise ChargeError(f"SIGNOFF_{name} is not set; module_charge runs under signoff")
    return value


def deck_text(deck, header, netlist, params):
    with open(os.path.join(ROOT, deck)) as handle:
        body = handle.read()
    title, _, rest = body.partition("\n")
    rest = re.sub(r"(?im)^\.end\s*$", "", rest)
    lines = [title, f'.include "{header}"'] + ([f'.include "{netlist}"'] if netlist else []) + [rest]
    lines += [f".param {name} = {value:.9g}" for name, value in params.items()]
    return "\n".join(lines) + "\n.end\n"


def run_spice(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        output = handle.read()
    found = [line.strip() for line in output.split("\n") if SPICE_ERRORS.search(line)]
    if done.returncode != 0 or found:
        shown = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise ChargeError(f"ngspice {name} failed: {shown}; see {log}")
    return output


def mim_capacitance(folder, header, found):
    with open(os.path.join(folder, "bucket.inc"), "w") as handle:
        handle.write(model_bench.bucket_include(found, "module_charge.py"))
    output = run_spice(folder, "module_buckets", deck_text("benches/module_buckets.sp", header, None, {}))
    mim = {}
    for name in found:
        match = re.search(rf"(?im)^\s*i_{name.replace('_', '')}\s*=\s*(\S+)", output)
        if not match:
            raise ChargeError(f"no ramp current of bucket {name} in module_buckets.log")
        mim[name] = abs(load_line.spice_number(match[1])) / 1e6
    return mim


def saves(terminals, caps):
    nets = {f"v(xdut.{p})" for p in PHASES}
    nets |= {f"v(xdut.{c[0]})" for c in caps}
    nets |= {f"v(xdut.{c[1]})" for c in caps if c[1] not in ("vss", "0", "vdd", "out")}
    names = sorted(nets) + ["v(out)", "i(vsup)", "i(vhold)"]
    names += [f"i(v.xdut.{source})" for _, _, _, source in terminals]
    return "\n".join(f".save {name}" for name in names) + "\n"


def bench():
    folder = setting("DIR")
    header = setting("HEADER")
    netlist_path = setting("NETLIST")
    try:
        vdd = float(setting("VDD"))
    except ValueError:
        raise ChargeError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    if not os.path.isfile(netlist_path):
        raise ChargeError(f"no cell netlist at {netlist_path}")
    with open(netlist_path) as handle:
        text = handle.read()

    # eq. (1) from the extracted buckets at this corner
    found = load_line.buckets(text)
    mim = mim_capacitance(folder, header, found)
    alpha = load_line.bottom_plate_ratio(found, mim)
    vnl_equation = load_line.vnl_equation(alpha, vdd)
    hold = float(os.environ.get("SIGNOFF_HOLD_V") or vnl_equation)

    # module with its sense sources
    sensed, terminals = sensed_netlist(text)
    caps = capacitors(text)
    names = schematic_names(extracted_devices(text), stress.module_devices())
    with open(os.path.join(folder, "module_sensed.spice"), "w") as handle:
        handle.write(sensed)
    with open(os.path.join(folder, "charge_saves.inc"), "w") as handle:
        handle.write(saves(terminals, caps))
    settle = SETTLE_PERIODS * PERIOD
    params = {"vhold": hold, "tstart": settle - PERIOD / 2, "tstop": settle + (WINDOW_PERIODS + 0.9) * PERIOD}
    run_spice(folder, "module_charge", deck_text("benches/module_charge.sp", header,
                                                 os.path.join(folder, "module_sensed.spice"), params))

    time, columns = stress.read_raw(os.path.join(folder, "module_charge.raw"))
    columns = normalise(columns)
    start, stop = window(time, columns, vdd, settle, WINDOW_PERIODS)
    result = account(time, columns, terminals, names, caps, vdd, start, stop, WINDOW_PERIODS)
    check_balance(result)
    first, second = drift(time, column(columns, "i(vhold)"), start, stop)
    if abs(second - first) > max(DRIFT_SHARE * abs(second), DRIFT_FLOOR):
        raise ChargeError(f"out current moves over the window: {first * 1e6:.3f} then {second * 1e6:.3f} uA")
    residual = max((abs(q), net) for net, q in result["nodes"].items() if net not in PORTS)
    return result, {"vdd": vdd, "hold": hold, "vnl_equation": vnl_equation, "alpha": alpha,
                    "first": first, "second": second, "residual": residual, "start": start}


def main(argv):
    if len(argv) != 1:
        print("usage: module_charge.py  (run by signoff with the SIGNOFF_ variables set)", file=sys.stderr)
        return 2
    try:
        result, run = bench()
    except (ChargeError, load_line.FitError, stress.StressError, OSError) as error:
        print(f"module_charge: {error}", file=sys.stderr)
        return 1

    for line in table(result):
        print(line)
    print("largest paths, uA at out:")
    for (name, letter, net), value in worst_paths(result["losses"]):
        print(f"  {name}.{letter} on {net}: {value / PERIOD * 1e6:.4f}")
    devices = sorted(group_by_device(result["losses"]).items(), key=lambda item: (-item[1], item[0]))
    print("largest devices, uA at out:")
    for name, value in devices[:TOP_PATHS]:
        print(f"  {name}: {value / PERIOD * 1e6:.4f}")
    paths = sum(result["losses"].values())
    figures = [
        ("vhold_v", run["hold"]),
        ("vnl_eq_v", run["vnl_equation"]),
        ("alpha_pct", run["alpha"] * 100),
        ("window_start_us", run["start"] * 1e6),
        ("supply_ua", result["supply"] / PERIOD * 1e6),
        ("out_ua", result["delivered"] / PERIOD * 1e6),
        ("out_first_ua", run["first"] * 1e6),
        ("out_second_ua", run["second"] * 1e6),
        ("paths_ua", paths / PERIOD * 1e6),
        ("largest_path_ua", worst_paths(result["losses"], 1)[0][1] / PERIOD * 1e6),
        ("node_residual_fc", run["residual"][0] * 1e15),
    ]
    for name, value in figures:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
