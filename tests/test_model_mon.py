#----------------------------------------------------------------------
# test_model_mon.py  monitor path of the real-number model
#----------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
MODEL = os.path.join(ROOT, "model", "boost_model.sv")
DIVIDER = os.path.join(ROOT, "ip", "divider.spice")
BENCH = os.path.join(os.path.dirname(__file__), "cases", "model_mon_tb.sv")

R_DIV = 14.0e6
R_TESTER = 1.0e9
C_TESTER = 10.0e-12


def string_lengths(path=DIVIDER):
    """Lengths of the string from out to the monitor tap nm and from nm to vss."""
    links = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 6 or fields[4] != "sky130_fd_pr__res_xhigh_po":
                continue
            length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
            links.setdefault(fields[1], []).append((fields[2], length))

    def path_to(node, target):
        if node == target:
            return [0.0]
        for following, length in links.get(node, []):
            rest = path_to(following, target)
            if rest is not None:
                return [length] + rest
        return None

    upper = path_to("out", "nm")
    lower = path_to("nm", "vss")
    if upper is None or lower is None:
        raise ValueError("the string breaks between out, nm and vss")
    return sum(upper), sum(lower)


def model_tap_share(path=MODEL):
    with open(path) as handle:
        text = handle.read()
    expression = re.search(r"parameter real TAP_SHARE\s*=\s*([0-9.*/() ]+),", text).group(1)
    return eval(expression, {"__builtins__": {}})


def test_string_lengths_of_the_divider():
    upper, lower = string_lengths()
    assert lower == pytest.approx(369.831, abs=1e-6)
    assert upper == pytest.approx(4071.889, abs=1e-6)


def test_model_tap_share_follows_the_divider():
    upper, lower = string_lengths()
    share = upper * lower / (upper + lower) ** 2
    assert model_tap_share() == pytest.approx(share, rel=1e-6)
    assert R_DIV * share == pytest.approx(1.069e6, rel=2e-3)


def test_broken_string_fails(tmp_path):
    broken = tmp_path / "divider.spice"
    with open(DIVIDER) as handle:
        broken.write_text(handle.read().replace("xr7m n7 nm", "xr7m n7 nx"))
    with pytest.raises(ValueError, match="breaks"):
        string_lengths(str(broken))


def run_step(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    binary = tmp_path / "model_mon_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_mon_tb", "-o", str(binary), MODEL, BENCH],
                   check=True, capture_output=True, text=True)
    printed = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = re.findall(r"(mon_\w+) t_us = ([0-9.]+) out = ([0-9.]+) mon = ([0-9.e+-]+)", printed)
    assert rows, f"no monitor rows in {printed!r}"
    return [(kind, float(t) * 1e-6, float(out), float(mon)) for kind, t, out, mon in rows]


def test_model_monitor_settles_through_the_tap(tmp_path):
    upper, lower = string_lengths()
    r_tap = R_DIV * upper * lower / (upper + lower) ** 2
    tau = C_TESTER * r_tap * R_TESTER / (r_tap + R_TESTER)
    rows = run_step(tmp_path)
    steps = [row for row in rows if row[0] == "mon_step"]
    assert len(steps) == 8
    for _, t, out, mon in steps:
        final = out / 12 * R_TESTER / (R_TESTER + r_tap)
        assert mon == pytest.approx(final * (1 - math.exp(-t / tau)), rel=2e-3)
    assert steps[1][3] < 0.98 * steps[-1][3]


def test_model_monitor_holds_with_monen_low(tmp_path):
    rows = run_step(tmp_path)
    last_step = [row for row in rows if row[0] == "mon_step"][-1]
    held = [row for row in rows if row[0] == "mon_held"]
    assert len(held) == 1
    _, t, _, mon = held[0]
    decay = math.exp(-(t - last_step[1]) / (C_TESTER * R_TESTER))
    assert mon == pytest.approx(last_step[3] * decay, rel=1e-4)
