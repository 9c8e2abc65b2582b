#!/usr/bin/env python3
#----------------------------------------------------------------------
# pairs.py  module pair balance and steady window of a forced run
#----------------------------------------------------------------------
"""Charge of each module pair and the first whole period from which they agree.

The forced decks put a 0 V source in each module's output leg and write
its current. A window opens on a boundary of the 500 ns module period
once every later whole period has its pairs within LIMIT of each other,
and runs to the last whole period of the run.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bursts  # noqa: E402
import warmstart  # noqa: E402

PERIOD = 500e-9
LIMIT = 0.05
MODULES = 4

# Modules 0 and 2 (1 and 3) transfer at the same instants, and the warm
# start leaves modules 0 and 1 (2 and 3) with the same half stacked, so
# each of these splits can hide a weak pair from the other.
PAIRINGS = {
    "02_13": ((0, 2), (1, 3)),
    "01_23": ((0, 1), (2, 3)),
    "03_12": ((0, 3), (1, 2)),
}

# forced bench: window from 1 us at the earliest, at least four periods
FORCED_EARLIEST = 1e-6
FORCED_LEAST = 4
FORCED = ["out", "load", "sense0", "sense1", "sense2", "sense3"]


class PairError(Exception):
    pass


#----------------------------------------------------------------------
# input
#----------------------------------------------------------------------
def read_wave(path, names):
    """Columns of a wrdata file as lists, keyed by the given names."""
    try:
        return bursts.read_wave(path, names)
    except bursts.MeasureError as error:
        raise PairError(str(error))


#----------------------------------------------------------------------
# charge
#----------------------------------------------------------------------
def sample(time, values, at):
    """Linear interpolation of values at time at, which must lie inside the run."""
    if not time[0] <= at <= time[-1]:
        raise PairError(f"{at * 1e6:.3f} us lies outside the run")
    return bursts.sample(time, values, at)


def integral(time, values, start, stop):
    """Integral from start to stop by the trapezoid rule."""
    if stop <= start:
        raise PairError("empty window")
    points = [(start, sample(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, sample(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def module_charges(time, currents, start, stop):
    """Charge that each module delivered to out from start to stop."""
    if len(currents) != MODULES:
        raise PairError(f"{len(currents)} module currents, expected {MODULES}")
    return [integral(time, current, start, stop) for current in currents]


def spread(first, second):
    """Difference of two charges over their mean."""
    total = first + second
    if not total > 0:
        raise PairError(f"pair charges {first:.4g} and {second:.4g} C are not a delivery to out")
    return abs(first - second) / (total / 2)


def worst_pairing(charges):
    """The split into two pairs whose charges differ most, with that spread."""
    if any(not charge > 0 for charge in charges):
        raise PairError("a module delivered no charge to out: " + ", ".join(f"{q * 1e12:.3f}" for q in charges) + " pC")
    found = []
    for name, (left, right) in PAIRINGS.items():
        first = sum(charges[k] for k in left)
        second = sum(charges[k] for k in right)
        found.append((spread(first, second), name, first, second))
    worst = max(found)
    return {"pairing": worst[1], "spread": worst[0], "first": worst[2], "second": worst[3]}


#----------------------------------------------------------------------
# window
#----------------------------------------------------------------------
def balance(time, currents, earliest, least, period=PERIOD, limit=LIMIT):
    """Window of whole periods from the first boundary after which the pairs stay within limit.

    Boundaries lie on whole periods from t = 0. The window opens at earliest
    or later, ends at the last whole period of the run, and must hold at
    least least periods.
    """
    if least < 1:
        raise PairError("a window needs at least one period")
    first = math.ceil(earliest / period - 1e-9)
    last = math.floor(time[-1] / period + 1e-9)
    if last - first < least:
        raise PairError(f"the run holds {max(last - first, 0)} whole periods from {earliest * 1e6:.3g} us, "
                        f"fewer than {least}")

    periods = []
    for index in range(first, last):
        charges = module_charges(time, currents, index * period, (index + 1) * period)
        periods.append((index, worst_pairing(charges)))

    opening = None
    for index, worst in reversed(periods):
        if worst["spread"] > limit:
            break
        opening = index
    if opening is None:
        index, worst = periods[-1]
        raise PairError(f"the pairs never agree within {limit * 100:g}%: the last period "
                        f"({index * period * 1e6:.2f} us) has {worst['spread'] * 100:.2f}% between pairs {worst['pairing']}")
    if last - opening < least:
        raise PairError(f"the pairs agree within {limit * 100:g}% only from {opening * period * 1e6:.2f} us, "
                        f"which leaves {last - opening} whole periods, fewer than {least}")

    start, stop = opening * period, last * period
    charges = module_charges(time, currents, start, stop)
    worst = worst_pairing(charges)
    before = [entry for index, entry in periods if index < opening]
    return {"start": start, "stop": stop, "periods": last - opening, "charges": charges,
            "pairing": worst["pairing"], "spread": worst["spread"],
            "pair_first": worst["first"], "pair_second": worst["second"],
            "period_spread": max(entry["spread"] for index, entry in periods if index >= opening),
            "before_spread": max((entry["spread"] for entry in before), default=0.0)}


def figures(result, prefix=""):
    """Printed figures of a balance, charges in pC and times in us."""
    values = {
        f"{prefix}window_from_us": result["start"] * 1e6,
        f"{prefix}window_periods": result["periods"],
        f"{prefix}pair_spread_pct": result["spread"] * 100,
        f"{prefix}pair_period_spread_pct": result["period_spread"] * 100,
        f"{prefix}pair_spread_before_pct": result["before_spread"] * 100,
        f"{prefix}pair_first_pc": result["pair_first"] * 1e12,
        f"{prefix}pair_second_pc": result["pair_second"] * 1e12,
    }
    values.update({f"{prefix}module{k}_pc": charge * 1e12 for k, charge in enumerate(result["charges"])})
    return values


#----------------------------------------------------------------------
# forced bench
#----------------------------------------------------------------------
def forced_figures(time, columns):
    currents = [columns[f"sense{k}"] for k in range(MODULES)]
    result = balance(time, currents, FORCED_EARLIEST, FORCED_LEAST)
    values = {"load_ua": integral(time, columns["load"], result["start"], result["stop"])
              / (result["stop"] - result["start"]) * 1e6}
    values.update(figures(result))
    return values


def main(argv):
    if len(argv) != 2 or argv[1] != "forced":
        print("usage: pairs.py forced  (reads pairs.wave in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        warmstart.check_run(folder)
        time, columns = read_wave(os.path.join(folder, "pairs.wave"), FORCED)
        values = forced_figures(time, columns)
    except (PairError, warmstart.StartError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
