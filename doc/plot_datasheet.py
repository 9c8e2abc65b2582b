#!/usr/bin/env python3
#----------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from a sign-off run
#----------------------------------------------------------------------
"""Datasheet curves from one sign-off run of signoff/boost.toml.

The load line and the start-up into 1 uF are drawn from the model bench's
V_NL, Req and low-out gains at every corner, so a run without that bench
leaves them out.
"""

import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt_1v55_27c", "ss_1v45_m40c", "ss_1v45_105c", "ff_1v65_m40c", "ff_1v65_105c"]

SETTING = 4.5
LOAD_HELD = 4.4
DIVIDER_OHM = 14e6
CAP_1U = 1e-6
MODULES = 4

SIZE = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


#----------------------------------------------------------------------
# input
#----------------------------------------------------------------------
def read_values(path):
    """{row: {corner: [values]}} of a values.csv; every line must parse."""
    if not os.path.isfile(path):
        raise PlotError(f"no values file {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise PlotError(f"{path}: the header is not {','.join(HEADER)}")
    if len(lines) < 2:
        raise PlotError(f"{path}: no values")
    rows = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text = fields[0], fields[1], fields[2]
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {text!r} is not a number")
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: not a finite number")
        corner = where.split()[0] if where.split() else ""
        if corner not in CORNERS:
            raise PlotError(f"{path}:{number}: {where!r} names no corner of the configuration")
        rows.setdefault(row, {}).setdefault(corner, []).append(value)
    return rows


def needed(rows, name):
    if name not in rows:
        raise PlotError(f"values.csv has no row {name}")
    return rows[name]


def read_model(folder):
    """{corner: (V_NL in V, Req in Ohm)} printed by the model bench, or None where it did not run."""
    place = os.path.join(folder, "spec", "model")
    if not os.path.isdir(place):
        return None
    found = {}
    for corner in CORNERS:
        path = os.path.join(place, corner, "command.log")
        if not os.path.isfile(path):
            raise PlotError(f"the model bench has no log at {corner}: {path}")
        figures = {}
        with open(path, errors="replace") as handle:
            for line in handle:
                match = re.match(r"\s*(vnl_v|req_kohm|v_line_v|gain_[0-4]v)\s*=\s*(\S+)\s*$", line)
                if match:
                    try:
                        figures[match[1]] = float(match[2])
                    except ValueError:
                        raise PlotError(f"{path}: {match[1]} = {match[2]!r} is not a number")
        wanted = {"vnl_v", "req_kohm", "v_line_v"} | {f"gain_{volts}v" for volts in range(5)}
        if set(figures) != wanted or not all(value > 0 for value in figures.values()):
            raise PlotError(f"{path}: needs positive {', '.join(sorted(wanted))}, found {figures}")
        gains = [figures[f"gain_{volts}v"] for volts in range(5)]
        found[corner] = (figures["vnl_v"], 1e3 * figures["req_kohm"], figures["v_line_v"], gains)
    return found


#----------------------------------------------------------------------
# plots
#----------------------------------------------------------------------
def caption(figure, run, source):
    figure.text(0.01, 0.01, f"{source}.\nRun: {run}. Drawn by plot_datasheet.py.", fontsize=7, color="0.3")


def plot_corners(rows, run, path):
    """Regulated output, efficiency and ripple at 20 uA, at every corner."""
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.4), dpi=DPI)
    places = range(len(CORNERS))
    panels = [
        ("vout_20u", "Output at 20 uA (V)", (4.365, 4.635)),
        ("efficiency_20u", "Efficiency at 20 uA (%)", (20, None)),
        ("ripple_2n", "Ripple, 20 uA into 2 nF (mV)", (None, 80)),
    ]
    for axis, (name, title, (low, high)) in zip(axes, panels):
        values = needed(rows, name)
        for place, corner in zip(places, CORNERS):
            if corner not in values:
                raise PlotError(f"values.csv has no {name} at {corner}")
            axis.plot([place] * len(values[corner]), values[corner], "o", color="C0")
        if name == "vout_20u" and "vout_20u_mismatch" in rows:
            for place, corner in zip(places, CORNERS):
                samples = rows["vout_20u_mismatch"].get(corner, [])
                axis.plot([place + 0.15] * len(samples), samples, ".", color="C1")
        for limit in (low, high):
            if limit is not None:
                axis.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_xticks(list(places))
        axis.set_xticklabels([corner.replace("_", "\n", 1) for corner in CORNERS], fontsize=7)
        axis.tick_params(axis="y", labelsize=8)
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    caption(figure, run, "Extracted pump module, other blocks from their schematics; limits dashed")
    figure.savefig(path)
    plt.close(figure)


def line_voltage(vnl, req, load):
    """Forced-on output of the four modules at a load, with the divider's draw."""
    share = req / MODULES
    return (vnl - load * share) * DIVIDER_OHM / (DIVIDER_OHM + share)


def finish(figure, axis, xlabel, title, run, source, path):
    axis.set_xlabel(xlabel, fontsize=9)
    axis.set_ylabel("out (V)", fontsize=9)
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    caption(figure, run, source)
    figure.savefig(path)
    plt.close(figure)


def plot_load_line(rows, model, run, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    loads = [k * 1e-6 for k in range(0, 121)]
    for index, corner in enumerate(CORNERS):
        vnl, req = model[corner][:2]
        axis.plot([1e6 * load for load in loads], [line_voltage(vnl, req, load) for load in loads],
                  color=f"C{index}", label=corner, linewidth=1)
        for value in rows.get("vout_20u", {}).get(corner, []):
            axis.plot(20, value, "o", color=f"C{index}")
        for value in rows.get("load_4v4", {}).get(corner, []):
            axis.plot(value, LOAD_HELD, "s", color=f"C{index}")
    axis.axhline(LOAD_HELD, color="0.5", linewidth=0.6, linestyle=":")
    finish(figure, axis, "Load (uA)",
           "Forced-on load line, with the regulated output at 20 uA (o) and the load at 4.4 V (s)",
           run, "Lines: model equation with the model bench's V_NL and Req; points: transistor benches", path)


def low_gain(volts, v_line, gains):
    """The model's gain on the load line below its fitted range, as boost_model.sv applies it."""
    points = list(zip([0.0, 1.0, 2.0, 3.0, 4.0, v_line], gains + [1.0]))
    if volts >= v_line:
        return 1.0
    if volts <= 0.0:
        return gains[0]
    for (v_low, g_low), (v_high, g_high) in zip(points, points[1:]):
        if volts < v_high:
            return g_low + (g_high - g_low) * (volts - v_low) / (v_high - v_low)
    return 1.0


def startup_curve(vnl, req, v_line, gains, step=1e-6, limit=200e-3):
    """Output into 1 uF from 0 V with no load: the model's equation, four modules and the divider."""
    times, volts = [0.0], [0.0]
    while volts[-1] < SETTING and times[-1] < limit:
        v = volts[-1]
        current = MODULES * low_gain(v, v_line, gains) * max(0.0, vnl - v) / req - v / DIVIDER_OHM
        times.append(times[-1] + step)
        volts.append(min(SETTING, v + current * step / CAP_1U))
    if volts[-1] < SETTING:
        raise PlotError(f"the model's output stops at {volts[-1]:.3f} V, below the {SETTING} V setting")
    return times, volts


def plot_startup(rows, model, run, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for index, corner in enumerate(CORNERS):
        times, volts = startup_curve(*model[corner])
        axis.plot([1e3 * t for t in times], volts, color=f"C{index}", label=corner, linewidth=1)
        for value in rows.get("startup_1u", {}).get(corner, []):
            axis.plot(value, 0.9 * SETTING, "o", color=f"C{index}")
    axis.axhline(0.9 * SETTING, color="0.5", linewidth=0.6, linestyle=":")
    finish(figure, axis, "Time (ms)", "Start-up into 1 uF with no load, with the model bench's t90 (o)",
           run, "Model equation with the model bench's V_NL, Req and low-out gains", path)


#----------------------------------------------------------------------
# main
#----------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("folder", help="the run's output folder, for example build/signoff/boost")
    parser.add_argument("--run", required=True, help="the run's name, printed on every curve")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)), help="folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.out):
            raise PlotError(f"no output folder {args.out}")
        rows = read_values(os.path.join(args.folder, "spec", "values.csv"))
        model = read_model(args.folder)
        made = [os.path.join(args.out, "datasheet_corners.png")]
        plot_corners(rows, args.run, made[0])
        if model is None:
            print("plot_datasheet: the run has no model bench, so the load line and the start-up into 1 uF are left out")
        else:
            made += [os.path.join(args.out, "datasheet_load_line.png"), os.path.join(args.out, "datasheet_startup_1u.png")]
            plot_load_line(rows, model, args.run, made[1])
            plot_startup(rows, model, args.run, made[2])
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print("plot_datasheet: efficiency and ripple against load are left out, because every bench runs at 20 uA alone")
    for path in made:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
