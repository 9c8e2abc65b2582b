#!/usr/bin/env python3
#----------------------------------------------------------------------
# model_bench.py  fits the model at a corner and checks it
#----------------------------------------------------------------------
"""The model bench, run by signoff once for each corner; exits 1 when a simulation or fit fails."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "meas"))
import load_line  # noqa: E402
from load_line import FitError  # noqa: E402
import pairs  # noqa: E402
import warmstart  # noqa: E402

# load of the agreement check and of one module there
LOAD = 30e-6
MODULES = 4
MODULE_LOAD = LOAD / MODULES

# fit holds, as multiples of the equation's drop at the module load, and
# at most four more where they miss the target on one side
FIT_DROPS = (0.6, 1.2, 1.8, 2.4)
FIT_STEP = 0.6
FIT_EXTRA = 4

# module runs: averages over the second and last two fifths of the run,
# and one run twice as long where a hold near no load settles slowly
MODULE_RUNS = (2.5e-6, 5e-6)
SETTLE_SHARE, SETTLE_FLOOR = 0.03, 0.2e-6
RAMP_SLOPE = 1e6

# forced core run: the window opens at 0.5 us at the earliest, once the
# module pairs agree, and holds at least three whole periods to 2.5 us
CORE_FROM, CORE_TO, PERIOD = 0.5e-6, 2.5e-6, 500e-9
CORE_LEAST = 3
CORE_CAPACITANCE = 200e-12 + 250e-15

# divider strings held at this voltage
DIVIDER_VOLTS = 4.5

# start-up into 1 uF at the 4.5 V code
CODE = 7
SETTING = 3.8 + 0.1 * CODE
START_CAPACITANCE = 1e-6
START_STEP_NS = 500.0
START_LIMIT_NS = 500e6

HOLDS = ("h0", "h1", "h2", "h3", "h4")
BUCKETS = ("1_a", "1_b", "2_a", "2_b", "3_a", "3_b")

# lines of an ngspice log that void its results
SPICE_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                          r"IC on non-existent node|failed!|no such vector|unable to open|is not a valid|"
                          r"^undefined parameter|too (few|many) parameters")


class BenchError(Exception):
    pass


#----------------------------------------------------------------------
# environment
#----------------------------------------------------------------------
def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set; the model bench runs under signoff")
    return value


def readable(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    return path


#----------------------------------------------------------------------
# ngspice
#----------------------------------------------------------------------
def deck_text(deck, header, netlist, params):
    """A deck of the project with the corner's header and cells, and parameters after it."""
    body = readable(ROOT / deck, "deck").read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    rest = re.sub(r"(?im)^\.end\s*$", "", rest)
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', rest]
    lines += [f".param {name} = {value:.9g}" for name, value in params.items()]
    return "\n".join(lines) + "\n.end\n"


def spice_errors(text):
    return [line.strip() for line in text.split("\n") if SPICE_ERRORS.search(line)]


def run_spice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment)
    output = log.read_text(errors="replace")
    found = spice_errors(output)
    if done.returncode != 0 or found:
        shown = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice {name} failed: {shown}; see {log}")
    if "Transient op finished" in output:
        print(f"model bench: note: the {name} run took its operating point from ngspice's transient fallback",
              file=sys.stderr)
    return output


def read_wave(path, names):
    """Columns of a wrdata file, keyed by name, with the time of the first."""
    path = readable(path, "waveform")
    time, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            values = [load_line.spice_number(field) for field in fields]
        except FitError as error:
            raise BenchError(f"{path}:{number}: {error}")
        time.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(time) < 3 or any(b <= a for a, b in zip(time, time[1:])):
        raise BenchError(f"{path}: too few points or time does not increase")
    return time, columns


def log_values(text):
    """name = number lines of a log."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        try:
            values[name.lower()] = load_line.spice_number(value)
        except FitError:
            pass
    return values


#----------------------------------------------------------------------
# module runs
#----------------------------------------------------------------------
def bucket_include(found, writer="the model bench"):
    """The units of every bucket, each bucket on its own 0 V source below the ramp."""
    lines = [f"* bucket.inc  the MIM units of each bucket, written by {writer}"]
    for name, bucket in sorted(found.items()):
        node = name.replace("_", "")
        lines.append(f"vbucket_{node} bucket_{node} 0 0")
        lines += [f"xunit_{node}_{index} ramp bucket_{node} {load_line.MIM} w={w:g} l={l:g} m={m:g}"
                  for index, (w, l, m) in enumerate(bucket.units)]
    return "\n".join(lines) + "\n"


def hold_voltages(vdd, found):
    """Fit holds around the module load from the equations with a nominal MIM, and the step between them."""
    nominal = load_line.nominal_mim(found)
    bucket = sum(load_line.bucket_capacitance(b, nominal) for b in found.values()) / len(found)
    alpha = load_line.bottom_plate_ratio(found, nominal)
    top = load_line.vnl_equation(alpha, vdd)
    drop = MODULE_LOAD * load_line.req_equation(bucket)
    return [top - share * drop for share in FIT_DROPS], FIT_STEP * drop


def run_module(folder, header, netlist, name, volts):
    """Mean out and supply currents of one module held at volts, and its buckets' MIM capacitance."""
    for stop in MODULE_RUNS:
        params = {"vhold": volts, "tstop": stop}
        run_spice(folder, f"module_{name}", deck_text("benches/model_module.sp", header, netlist, params))
        wave = folder / f"module_{name}.wave"
        (folder / "module.wave").replace(wave)
        time, columns = read_wave(wave, ["out", "supply"] + [f"bucket_{bucket}" for bucket in BUCKETS])
        mean = lambda column, a, b: load_line.window_mean(time, columns[column], a, b)  # noqa: E731
        early = mean("out", stop / 5, 3 * stop / 5)
        late = mean("out", 3 * stop / 5, stop)
        if abs(late - early) <= max(SETTLE_SHARE * abs(late), SETTLE_FLOOR):
            break
    else:
        raise BenchError(f"module held at {volts:.3f} V has not settled: {early * 1e6:.3f} then {late * 1e6:.3f} uA")
    mim = {bucket: mean(f"bucket_{bucket}", 0.5e-6, 2e-6) / RAMP_SLOPE for bucket in BUCKETS}
    return (early + late) / 2, -mean("supply", stop / 5, stop), mim


def module_figures(folder, header, netlist, vdd, found):
    (folder / "bucket.inc").write_text(bucket_include(found))
    volts, current, supply = {}, {}, {}

    # low-out table
    for k, name in enumerate(HOLDS):
        volts[name] = float(k)
        current[name], supply[name], mim = run_module(folder, header, netlist, name, volts[name])

    # holds around the module load
    holds, step = hold_voltages(vdd, found)
    fits = []
    while True:
        name = f"f{len(fits) + 1}"
        fits.append(name)
        volts[name] = holds.pop(0)
        current[name], supply[name], _ = run_module(folder, header, netlist, name, volts[name])
        if holds:
            continue
        if len(fits) == len(FIT_DROPS) + FIT_EXTRA:
            break
        hold = load_line.next_hold([(volts[m], current[m]) for m in fits], MODULE_LOAD, step)
        if hold is None:
            break
        holds.append(hold)

    # divider and bleed at 4.5 V
    values = log_values(run_spice(folder, "divider", deck_text("benches/model_divider.sp", header, netlist, {})))
    string, bled = values.get("idiv", 0.0), values.get("ibled", 0.0)
    if string <= 0 or bled <= string:
        raise BenchError(f"divider currents {string * 1e6:.3f} and {bled * 1e6:.3f} uA are not a string and a bleed")

    return {"mim": mim, "volts": volts, "current": current, "supply": supply, "fits": fits,
            "r_div": DIVIDER_VOLTS / string, "r_bleed": DIVIDER_VOLTS / (bled - string)}


#----------------------------------------------------------------------
# fit
#----------------------------------------------------------------------
def fit(vdd, found, runs):
    buckets = [load_line.bucket_capacitance(b, runs["mim"]) for b in found.values()]
    bucket = sum(buckets) / len(buckets)
    alpha = load_line.bottom_plate_ratio(found, runs["mim"])
    volts = runs["volts"]

    line = load_line.fit_load_line([(volts[m], runs["current"][m]) for m in runs["fits"]], MODULE_LOAD)
    gains = load_line.low_out_gains({volts[m]: runs["current"][m] for m in HOLDS}, line)

    # efficiency at the module load, against eq. (7) with the fitted V_NL
    # at the measured output, and against the bench's charge accounting
    efficiency = [(runs["current"][m], volts[m] * runs["current"][m] / (vdd * runs["supply"][m])) for m in runs["fits"]]
    eta = load_line.interpolate_at(efficiency, MODULE_LOAD)
    vout = load_line.interpolate_at([(runs["current"][m], volts[m]) for m in runs["fits"]], MODULE_LOAD)
    eta_equation = load_line.efficiency_equation(vout, line.vnl, vdd)
    eta_charge = load_line.stackup_efficiency(vout, MODULE_LOAD, vdd, alpha, bucket)

    return {"line": line, "gains": gains, "bucket": bucket, "alpha": alpha,
            "vnl_equation": load_line.vnl_equation(alpha, vdd), "req_equation": load_line.req_equation(bucket),
            "eta": eta, "eta_equation": eta_equation, "eta_charge": eta_charge, "eta_vout": vout,
            "v_line": min(v for v, _ in line.points)}


#----------------------------------------------------------------------
# model in Icarus
#----------------------------------------------------------------------
def model_parameters(vdd, model, runs):
    line = model["line"]
    params = {"VDD": vdd, "V_LINE": model["v_line"], "R_DIV": runs["r_div"], "R_BLEED": runs["r_bleed"]}
    for k in range(MODULES):
        params[f"VNL{k}"] = line.vnl
        params[f"REQ{k}"] = line.req
    for volts, gain in zip(load_line.TABLE_VOLTS, model["gains"]):
        params[f"GAIN_{volts:.0f}V"] = gain
    return params


def run_model(folder, name, params):
    top = "boost_model_tb"
    binary = folder / f"{name}.vvp"
    options = [f"-P{top}.{key}={value:.12g}" if isinstance(value, float) else f"-P{top}.{key}={value}"
               for key, value in params.items()]
    sources = [str(readable(HERE / "boost_model.sv", "model")), str(readable(HERE / "boost_model_tb.sv", "model bench"))]
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *options, *sources],
                               stdout=handle, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed on the model; see {log}")
        done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
        handle.write(done.stdout)
    if done.returncode != 0 or re.search(r"(?im)fatal|error", done.stdout):
        raise BenchError(f"the model run {name} failed; see {log}")
    return log_values(done.stdout)


def model_forced(folder, vdd, model, runs, start, window):
    params = model_parameters(vdd, model, runs)
    params.update({"C_OUT": CORE_CAPACITANCE, "I_LOAD": LOAD, "V_START": start, "STEP_NS": 5.0,
                   "FORCE_LEVEL": 1, "CODE": CODE, "WINDOW_FROM": window[0] * 1e9, "WINDOW_TO": window[1] * 1e9,
                   "PERIOD": PERIOD * 1e9, "STOP_NS": window[1] * 1e9 + 10.0})
    values = run_model(folder, "model_forced", params)
    if not {"mean_v", "first_v", "last_v"} <= values.keys():
        raise BenchError("the forced model run printed no window averages")
    return values


def model_startup(folder, vdd, model, runs):
    params = model_parameters(vdd, model, runs)
    params.update({"C_OUT": START_CAPACITANCE, "I_LOAD": 0.0, "V_START": 0.0, "STEP_NS": START_STEP_NS,
                   "FORCE_LEVEL": 0, "CODE": CODE, "TARGET": 0.9 * SETTING, "STOP_NS": START_LIMIT_NS})
    values = run_model(folder, "model_startup", params)
    if "t_target_ns" not in values:
        raise BenchError("the start-up model run printed no time")
    return values["t_target_ns"]


def model_output(model, runs):
    """Output of the model at the load with every module forced on, above V_LINE."""
    line = model["line"]
    conductance = MODULES / line.req + 1 / runs["r_div"]
    volts = (MODULES * line.vnl / line.req - LOAD) / conductance
    if volts < model["v_line"]:
        raise BenchError(f"the model's output at 30 uA, {volts:.3f} V, lies below its fitted range")
    return volts, 1 / conductance


#----------------------------------------------------------------------
# transistors forced on at 30 uA
#----------------------------------------------------------------------
def core_figures(folder, header, netlist, start):
    run_spice(folder, "core", deck_text("benches/model_core.sp", header, netlist, {"vout0": start}))
    try:
        preset = warmstart.preset_offset(str(folder / "start.wave"))
    except warmstart.StartError as error:
        raise BenchError(f"core run: {error}")
    senses = [f"sense{k}" for k in range(MODULES)]
    time, columns = read_wave(folder / "core.wave", ["out", "supply"] + senses)
    if time[-1] < CORE_TO * (1 - 1e-6):
        raise BenchError(f"the core run ends at {time[-1] * 1e6:.3f} us, before {CORE_TO * 1e6:g} us")
    try:
        balance = pairs.balance(time, [columns[name] for name in senses], CORE_FROM, CORE_LEAST, PERIOD)
    except pairs.PairError as error:
        raise BenchError(f"core run: {error}")
    start, stop = balance["start"], balance["stop"]
    mean = lambda a, b: load_line.window_mean(time, columns["out"], a, b)  # noqa: E731
    return {"mean_v": mean(start, stop), "first_v": mean(start, start + PERIOD),
            "last_v": mean(stop - PERIOD, stop), "preset_mv": preset, "window": (start, stop),
            "balance": pairs.figures(balance, "core_")}


#----------------------------------------------------------------------
# main
#----------------------------------------------------------------------
def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def bench():
    folder = Path(setting("DIR"))
    header = readable(setting("HEADER"), "corner header")
    netlist = readable(setting("NETLIST"), "cell netlist")
    try:
        vdd = float(setting("VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")

    found = load_line.buckets(netlist.read_text())
    runs = module_figures(folder, header, netlist, vdd, found)
    module_cpu = children_cpu()
    model = fit(vdd, found, runs)
    line = model["line"]

    start, resistance = model_output(model, runs)
    tau = resistance * CORE_CAPACITANCE
    core = core_figures(folder, header, netlist, start)
    core_cpu = children_cpu() - module_cpu
    span = core["window"][1] - core["window"][0] - PERIOD
    forced = model_forced(folder, vdd, model, runs, start, core["window"])
    transistors = load_line.settled_output(core["mean_v"], core["first_v"], core["last_v"], span, tau)
    modelled = load_line.settled_output(forced["mean_v"], forced["first_v"], forced["last_v"], span, tau)
    t90 = model_startup(folder, vdd, model, runs)

    figures = [
        ("vnl_v", line.vnl, 5),
        ("req_kohm", line.req / 1e3, 5),
        ("req_ratio", line.req / model["req_equation"], 4),
        ("vnl_eq_err_pct", abs(line.vnl / model["vnl_equation"] - 1) * 100, 3),
        ("eta_eq_gap_pts", abs(model["eta"] - model["eta_equation"]) * 100, 3),
        ("vout30_err_mv", abs(transistors - modelled) * 1e3, 3),
        ("startup_1u_ms", t90 * 1e-6, 4),
        ("vnl_eq_v", model["vnl_equation"], 5),
        ("cb_pf", model["bucket"] * 1e12, 4),
        ("alpha_pct", model["alpha"] * 100, 4),
        ("fit_points", len(line.points), 1),
        ("v_line_v", model["v_line"], 4),
        ("eta_pct", model["eta"] * 100, 4),
        ("eta_eq_pct", model["eta_equation"] * 100, 4),
        ("eta_vout_v", model["eta_vout"], 5),
        ("eta_charge_pct", model["eta_charge"] * 100, 4),
        ("eta_charge_gap_pts", abs(model["eta"] - model["eta_charge"]) * 100, 3),
        ("vout30_model_v", modelled, 5),
        ("vout30_tran_v", transistors, 5),
        ("vout30_mean_tran_v", core["mean_v"], 5),
        ("vout30_drift_mv", (core["last_v"] - core["first_v"]) * 1e3, 3),
        ("core_preset_mv", core["preset_mv"], 3),
    ]
    figures += [(name, value, 4) for name, value in core["balance"].items()]
    figures += [
        ("r_div_mohm", runs["r_div"] / 1e6, 4),
        ("r_bleed_kohm", runs["r_bleed"] / 1e3, 4),
    ]
    figures += [(f"gain_{volts:.0f}v", gain, 4) for volts, gain in zip(load_line.TABLE_VOLTS, model["gains"])]
    figures += [(f"iout_{m}_ua", runs["current"][m] * 1e6, 4) for m in HOLDS + tuple(runs["fits"])]
    figures += [(f"vhold_{m}_v", runs["volts"][m], 5) for m in runs["fits"]]
    total = children_cpu()
    figures += [("module_cpu_s", module_cpu, 4), ("core_cpu_s", core_cpu, 4),
                ("icarus_cpu_s", total - module_cpu - core_cpu, 3), ("simulation_cpu_s", total, 4)]
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}g}" if name != "fit_points" else f"{name} = {value:d}")


def main(argv):
    if len(argv) != 1:
        print("usage: model_bench.py  (run by signoff with the SIGNOFF_ variables set)", file=sys.stderr)
        return 2
    try:
        bench()
    except (BenchError, FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
