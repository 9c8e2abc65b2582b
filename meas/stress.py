#!/usr/bin/env python3
#----------------------------------------------------------------------
# stress.py  gate voltage and well forward bias over a run
#----------------------------------------------------------------------
"""Largest gate voltage of each device class and largest well forward bias.

The devices come from the hand-written netlists in ip/, flattened with
Magic's naming of inner nets (xdrvc_a.x becomes xdrvc_a_x); LVS ties them
to the extracted module that the core runs simulate. A device's gate
voltage is the largest of its gate-to-source, gate-to-drain and
gate-to-bulk voltages over the run. Each class has the kit's rating:
5.5 V for g5v0d10v5 and 1.95 V for the 1.8 V devices (SkyWater SKY130 PDK
documentation, Device Details, operating voltages of the 1.8V and
5.0V/10.5V FETs). The forward bias of a pumped well is the largest lift
of a PMOS source or drain (p+) above its own well, for every PMOS whose
well is neither vdd nor vss; this includes b2 against t1 (stk1) and b3
against t2 (stk2) as a half leaves stack-up.

Coverage
--------
core (regulate, restart, forced): modules 0 and 1, every device except the
24 phase-generator devices between the inner nets in PHASEGEN_UNSAVED.
Every other net of those two modules is saved (benches/stress_saves.inc).
Module 2 is module 0 with its halves swapped and its clock half a period
later, and module 3 is module 1 likewise, so the two saved modules see
both halves in both clock phases. In a hand run of restart at
ff_1v65_m40c (out from 4.4 V) with every net of the four modules saved,
modules 2 and 3 gave the figures of modules 0 and 1 within 2 mV, while
module 1's drivers gave 90 mV more g5v0d10v5 gate voltage than module
0's, which is why both are saved. The unsaved phase-generator nets are
driven from vdd and load only 1.8 V gates of other such nets; in that run
their devices reached 1.72 V against the 1.90 V of the bottom switches.

collapse (stress): module xpm and the divider xdiv, every device.
"""

import math
import os
import sys

G5_RATING = 5.5

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODULE_FILES = ["ip/pump_module.spice", "ip/phasegen.spice", "ip/lsdrv.spice"]
DIVIDER_FILES = ["ip/divider.spice"]
PHASEGEN_UNSAVED = {"xphase_ckb", "xphase_e11", "xphase_e21", "xphase_d11",
                    "xphase_d12", "xphase_d21", "xphase_d22"}
CORE_MODULES = (0, 1)


class StressError(Exception):
    pass


#----------------------------------------------------------------------
# netlist
#----------------------------------------------------------------------
def read_cards(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise StressError(f"no netlist {path}")
    cards = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not cards:
                    raise StressError(f"{path}: continuation before any card")
                cards[-1] += " " + line[1:]
            else:
                cards.append(line.strip())
    return cards


def read_subcircuits(paths):
    """Subcircuits as name -> (ports, cards)."""
    circuits = {}
    current = None
    for path in paths:
        for card in read_cards(path):
            words = card.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                circuits[current] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] == "x":
                circuits[current][1].append(words)
    return circuits


def device_class(model):
    if "g5v0d10v5" in model:
        return "g5"
    if "01v8" in model:
        return "lv"
    return None


def flatten(circuits, top):
    """MOS devices of top as (name, class, polarity, drain, gate, source, bulk).

    A net inside an instance is named instance_net, as in Magic's extraction.
    """
    if top not in circuits:
        raise StressError(f"no subcircuit {top}")
    devices = []
    for words in circuits[top][1]:
        name = words[0]
        rest = [word for word in words[1:] if "=" not in word]
        model, nets = rest[-1], rest[:-1]
        if model in circuits:
            ports = circuits[model][0]
            if len(ports) != len(nets):
                raise StressError(f"{name}: {len(nets)} nets for {len(ports)} ports of {model}")
            mapping = dict(zip(ports, nets))
            for inner, kind, polarity, *inner_nets in flatten(circuits, model):
                renamed = [net if net == "0" else mapping.get(net, f"{name}_{net}") for net in inner_nets]
                devices.append((f"{name}_{inner}", kind, polarity, *renamed))
            continue
        kind = device_class(model)
        if kind is None:
            continue
        if len(nets) != 4:
            raise StressError(f"{name}: {len(nets)} terminals, a MOS has 4")
        polarity = "p" if "pfet" in model else "n"
        devices.append((name, kind, polarity, *nets))
    return devices


def module_devices(root=ROOT):
    circuits = read_subcircuits([os.path.join(root, path) for path in MODULE_FILES])
    return flatten(circuits, "pump_module")


def divider_devices(root=ROOT):
    circuits = read_subcircuits([os.path.join(root, path) for path in DIVIDER_FILES])
    return flatten(circuits, "divider")


#----------------------------------------------------------------------
# waveforms
#----------------------------------------------------------------------
def read_raw(path):
    """Time and vectors of an ngspice ASCII raw file, keyed by lower-case name."""
    if not os.path.isfile(path):
        raise StressError(f"no waveform file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    count = points = None
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise StressError(f"{path}: variables before their count")
            names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
            index += count
        elif line.startswith("Values:"):
            break
        index += 1
    else:
        raise StressError(f"{path}: no values")
    if not names or points is None or names[0] != "time":
        raise StressError(f"{path}: header without time, variables or points")
    numbers = " ".join(lines[index + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise StressError(f"{path}: {len(numbers)} fields, expected {points * (count + 1)}")
    try:
        values = [float(field) for k, field in enumerate(numbers) if k % (count + 1)]
    except ValueError:
        raise StressError(f"{path}: not a number")
    if not all(math.isfinite(value) for value in values):
        raise StressError(f"{path}: not a finite number")
    columns = {name: values[k::count] for k, name in enumerate(names)}
    time = columns.pop("time")
    if len(time) < 3 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StressError(f"{path}: time does not increase")
    return time, columns


def vector_name(net):
    return net if net.startswith("v(") else f"v({net})"


#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
def instance_nets(devices, prefix, ports):
    """Devices with their nets named as the run saved them."""
    placed = []
    for name, kind, polarity, *nets in devices:
        named = [ports[net] if net in ports else f"{prefix}{net}" for net in nets]
        placed.append((f"{prefix}{name}", kind, polarity, *named))
    return placed


def waveform(columns, net, length):
    if net in ("0", "gnd"):
        return [0.0] * length
    return columns.get(vector_name(net))


def stress(time, columns, devices):
    """Worst gate voltage per class, worst well forward bias, and the devices judged.

    Returns a dict with, for "g5", "lv" and "well", (value, device, pair),
    and the number of devices judged in each class.
    """
    length = len(time)
    worst = {"g5": (0.0, None, None), "lv": (0.0, None, None), "well": (-math.inf, None, None)}
    judged = {"g5": 0, "lv": 0, "well": 0, "names": set()}
    for name, kind, polarity, drain, gate, source, bulk in devices:
        wave = {net: waveform(columns, net, length) for net in (drain, gate, source, bulk)}
        if all(wave[net] is not None for net in (drain, gate, source, bulk)):
            judged[kind] += 1
            judged["names"].add(name)
            for other, label in ((source, "gs"), (drain, "gd"), (bulk, "gb")):
                peak = max(abs(g - o) for g, o in zip(wave[gate], wave[other]))
                if peak > worst[kind][0]:
                    worst[kind] = (peak, name, label)
        if polarity == "p" and bulk not in ("vdd", "0", "gnd") and not bulk.endswith(".vdd") \
                and all(wave[net] is not None for net in (drain, source, bulk)):
            judged["well"] += 1
            for region, label in ((source, "s"), (drain, "d")):
                lift = max(p - w for p, w in zip(wave[region], wave[bulk]))
                if lift > worst["well"][0]:
                    worst["well"] = (lift, name, label)
    return worst, judged


def envelope(time, columns, devices):
    """Largest gate voltage of any of the devices at each time point."""
    length = len(time)
    largest = [0.0] * length
    for name, kind, polarity, drain, gate, source, bulk in devices:
        wave = {net: waveform(columns, net, length) for net in (drain, gate, source, bulk)}
        if any(wave[net] is None for net in (drain, gate, source, bulk)):
            continue
        for other in (source, drain, bulk):
            largest = [max(m, abs(g - o)) for m, g, o in zip(largest, wave[gate], wave[other])]
    return largest


def time_above(time, values, level):
    """Time during which values lie above level, crossings interpolated."""
    total = 0.0
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if v0 > level and v1 > level:
            total += t1 - t0
        elif v0 > level or v1 > level:
            cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            total += t1 - cross if v1 > level else cross - t0
    return total


def core_devices(root=ROOT):
    """Devices of the saved modules of boost_core, and those that must be judged."""
    module = module_devices(root)
    placed, required = [], []
    for k in CORE_MODULES:
        ports = {"vdd": "vdd", "vss": "0", "ck": f"xcore.ck{k}", "out": "out"}
        devices = instance_nets(module, f"xcore.xpm{k}.", ports)
        placed += devices
        required += [placed_device[0] for placed_device, device in zip(devices, module)
                     if not set(device[3:]) & PHASEGEN_UNSAVED]
    return placed, required


def stress_devices(root=ROOT):
    """The module and the divider of the stress bench, every device required."""
    module = instance_nets(module_devices(root), "xpm.",
                           {"vdd": "vdd", "vss": "0", "ck": "ck", "out": "out"})
    ports = ["out", "vss", "vdd", "sel0", "sel1", "sel2", "monen", "bleed", "tap", "mon"]
    divider = instance_nets(divider_devices(root), "xdiv.",
                            {port: ("0" if port == "vss" else port) for port in ports})
    placed = module + divider
    return placed, [device[0] for device in placed]


def from_time(time, columns, start):
    """The run from start on."""
    keep = [k for k, t in enumerate(time) if t >= start]
    if len(keep) < 3:
        raise StressError(f"fewer than 3 points after {start * 1e9:g} ns")
    return [time[k] for k in keep], {name: [values[k] for k in keep] for name, values in columns.items()}


def check_coverage(judged_names, required):
    missing = [name for name in required if name not in judged_names]
    if missing:
        raise StressError(f"{len(missing)} devices lack a saved terminal, first {missing[0]}")


#----------------------------------------------------------------------
# command line
#----------------------------------------------------------------------
def main(argv):
    usage = "usage: stress.py core|collapse [FROM_S]  (reads stress.raw in $SIGNOFF_DIR)"
    if len(argv) not in (2, 3) or argv[1] not in ("core", "collapse"):
        print(usage, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, columns = read_raw(os.path.join(folder, "stress.raw"))
        if len(argv) == 3:
            time, columns = from_time(time, columns, float(argv[2]))
        devices, required = core_devices() if argv[1] == "core" else stress_devices()
        worst, judged = stress(time, columns, devices)
        check_coverage(judged["names"], required)
        result = {
            "g5_gate_max_v": worst["g5"][0],
            "lv_gate_max_v": worst["lv"][0],
            "well_forward_max_v": worst["well"][0],
        }
        if argv[1] == "collapse":
            largest = envelope(time, columns, devices)
            if largest[-1] > G5_RATING:
                raise StressError(f"an oxide still sees {largest[-1]:.3f} V at the end of the run")
            result["oxide_over_us"] = 1e6 * time_above(time, largest, G5_RATING)
    except (StressError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for kind in ("g5", "lv", "well"):
        print(f"* worst {kind}: {worst[kind][1]} {worst[kind][2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
