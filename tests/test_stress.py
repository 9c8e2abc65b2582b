#----------------------------------------------------------------------
# test_stress.py  known answers for the gate-voltage and well checks
#----------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import stress  # noqa: E402


def write_raw(path, time, columns):
    """An ngspice ASCII raw file of the given vectors."""
    names = list(columns)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, t in enumerate(time):
        lines.append(f" {index}\t{t:.9e}")
        lines += [f"\t{columns[name][index]:.9e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def ramp(time, start, stop):
    return [start + (stop - start) * k / (len(time) - 1) for k in range(len(time))]


TIME = [k * 1e-9 for k in range(11)]


#----------------------------------------------------------------------
# netlist
#----------------------------------------------------------------------
NETLIST = """* two levels
.subckt inner vdd in out
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in mid 0
+ sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends inner
.subckt outer vdd a b
xdrv vdd a b inner
xsw b a vdd b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends outer
"""


def test_flatten_names_inner_nets_as_magic_does(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = stress.flatten(stress.read_subcircuits([str(path)]), "outer")
    assert ("xdrv_xp", "g5", "p", "b", "a", "vdd", "vdd") in devices
    assert ("xdrv_xn", "lv", "n", "b", "a", "xdrv_mid", "0") in devices
    assert ("xsw", "g5", "p", "b", "a", "vdd", "b") in devices
    assert len(devices) == 3


def test_module_has_every_device_of_the_extraction():
    devices = stress.module_devices()
    assert len(devices) == 128
    assert sum(kind == "g5" for _, kind, *rest in devices) == 74
    assert ("xstk1_a", "g5", "p", "b2_a", "stack1_gate_a", "t1_a", "t1_a") in devices
    assert ("xdrvc_a_xhold", "g5", "p", "charge_gate_a", "xdrvc_a_y", "vdd", "charge_gate_a") in devices


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no netlist"):
        stress.read_subcircuits([str(tmp_path / "none.spice")])


def test_wrong_port_count_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("xdrv vdd a b inner", "xdrv vdd a inner"))
    with pytest.raises(stress.StressError, match="ports"):
        stress.flatten(stress.read_subcircuits([str(path)]), "outer")


#----------------------------------------------------------------------
# waveforms
#----------------------------------------------------------------------
def test_raw_known_answer(tmp_path):
    path = tmp_path / "stress.raw"
    write_raw(path, TIME, {"v(a)": ramp(TIME, 0, 5), "v(b)": ramp(TIME, 1, 1)})
    time, columns = stress.read_raw(str(path))
    assert time == pytest.approx(TIME)
    assert columns["v(a)"][10] == pytest.approx(5.0)
    assert columns["v(b)"][3] == pytest.approx(1.0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no waveform"):
        stress.read_raw(str(tmp_path / "stress.raw"))


@pytest.mark.parametrize("damage, problem", [
    (lambda text: text.replace("\t2.500000000e+00", "\tnan", 1), "finite"),
    (lambda text: text.replace("\t2.500000000e+00", "\tgarbage", 1), "not a number"),
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "fields"),
    (lambda text: text.replace("Values:", "Numbers:"), "no values"),
])
def test_garbled_raw_fails(tmp_path, damage, problem):
    path = tmp_path / "stress.raw"
    write_raw(path, TIME, {"v(a)": ramp(TIME, 0, 5)})
    path.write_text(damage(path.read_text()))
    with pytest.raises(stress.StressError, match=problem):
        stress.read_raw(str(path))


#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
# gate g, drain d, source s, bulk b
DEVICES = [
    ("m1", "g5", "n", "d1", "g1", "0", "0"),
    ("m2", "g5", "p", "d2", "g2", "s2", "w2"),
    ("m3", "lv", "n", "d3", "g3", "0", "0"),
]


def columns_for(**levels):
    return {f"v({net})": [value] * len(TIME) if not isinstance(value, list) else value
            for net, value in levels.items()}


@pytest.mark.parametrize("first", [4.0, 5.0])
def test_worst_gate_in_both_orders(first):
    second = 9.0 - first
    columns = columns_for(d1=0.0, g1=first, d2=0.0, g2=second, s2=second, w2=second,
                          d3=0.0, g3=1.0)
    worst, judged = stress.stress(TIME, columns, DEVICES)
    assert worst["g5"][0] == pytest.approx(5.0)
    assert worst["g5"][1] == ("m1" if first == 5.0 else "m2")
    assert worst["lv"][0] == pytest.approx(1.0)
    assert judged["g5"] == 2 and judged["lv"] == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_voltage_is_a_magnitude_of_each_pair(sign):
    # the gate sits 1.9 V from the drain and 0.5 V from source and bulk
    columns = columns_for(d1=0.0, g1=0.0, d2=0.0, g2=0.0, s2=0.0, w2=0.0,
                          d3=-sign * 1.9, g3=0.0)
    columns["v(g3)"] = [0.0] * len(TIME)
    devices = [("m3", "lv", "n", "d3", "g3", "s3", "s3")]
    columns["v(s3)"] = [sign * 0.5] * len(TIME)
    worst, _ = stress.stress(TIME, columns, devices)
    assert worst["lv"] == (pytest.approx(1.9), "m3", "gd")


def test_peak_inside_the_run():
    # a 5.6 V spike at one point of a 4 V level
    gate = [4.0] * len(TIME)
    gate[6] = 5.6
    columns = columns_for(d1=0.0, g1=gate, d2=0.0, g2=0.0, s2=0.0, w2=0.0, d3=0.0, g3=0.0)
    worst, _ = stress.stress(TIME, columns, DEVICES)
    assert worst["g5"][0] == pytest.approx(5.6)


@pytest.mark.parametrize("drain, source, expected, region", [
    (0.45, 0.1, 0.45, "d"),
    (0.1, 0.45, 0.45, "s"),
    (-0.2, -0.3, -0.2, "d"),
])
def test_well_forward_bias(drain, source, expected, region):
    # p+ regions of m2 against its well at 3 V
    columns = columns_for(d1=0.0, g1=0.0, d2=3.0 + drain, g2=0.0, s2=3.0 + source, w2=3.0,
                          d3=0.0, g3=0.0)
    worst, judged = stress.stress(TIME, columns, DEVICES)
    assert worst["well"] == (pytest.approx(expected), "m2", region)
    assert judged["well"] == 1


def test_well_on_vdd_is_not_a_pumped_well():
    devices = [("m4", "lv", "p", "d4", "g4", "vdd", "vdd")]
    columns = columns_for(d4=2.5, g4=0.0, vdd=1.5)
    worst, judged = stress.stress(TIME, columns, devices)
    assert judged["well"] == 0


def test_device_without_saved_terminal_is_not_judged():
    columns = columns_for(d1=0.0, g1=5.0)
    worst, judged = stress.stress(TIME, columns, DEVICES)
    assert judged["names"] == {"m1"}
    with pytest.raises(stress.StressError, match="lack a saved terminal"):
        stress.check_coverage(judged["names"], ["m1", "m2"])


def test_time_above_known_answer():
    # a triangle from 5.0 V to 6.0 V and back over 10 ns is above 5.5 V for 5 ns
    values = [5.0 + 0.2 * k for k in range(6)] + [6.0 - 0.2 * k for k in range(1, 6)]
    assert stress.time_above(TIME, values, 5.5) * 1e9 == pytest.approx(5.0, rel=1e-6)
    assert stress.time_above(TIME, values, 6.5) == 0.0


def test_envelope_takes_every_device_and_pair():
    gate = ramp(TIME, 6.0, 0.0)
    drain = ramp(TIME, 0.0, 6.0)
    columns = columns_for(d1=drain, g1=gate, d2=0.0, g2=0.0, s2=0.0, w2=0.0, d3=0.0, g3=0.0)
    largest = stress.envelope(TIME, columns, DEVICES)
    # |g - d| falls from 6 V to 0 at the middle and back, |g - s| falls from 6 V to 0
    assert largest[0] == pytest.approx(6.0)
    assert largest[5] == pytest.approx(3.0)
    assert largest[10] == pytest.approx(6.0)


#----------------------------------------------------------------------
# command line
#----------------------------------------------------------------------
def core_raw(path, level=1.0):
    devices, _ = stress.core_devices()
    nets = {net for device in devices for net in device[3:]} - {"0"}
    write_raw(path, TIME, {stress.vector_name(net): [level] * len(TIME) for net in sorted(nets)})


def test_core_coverage_is_two_whole_modules_but_phasegen_inner_nets():
    devices, required = stress.core_devices()
    assert len(devices) == 256
    assert len(required) == 2 * (128 - 24)
    assert "xcore.xpm1.xdrv2_b_xpdx" in required
    assert "xcore.xpm0.xphase_xe11n" not in required


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    core_raw(tmp_path / "stress.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress.py", "core"]) == 0
    printed = capsys.readouterr().out
    # every net at 1 V against ground: 1 V on every gate-to-bulk pair
    assert "g5_gate_max_v = 1" in printed
    assert "well_forward_max_v = 0" in printed


def test_command_from_a_start_time(tmp_path, monkeypatch, capsys):
    # a 2 V gate at the first point only is left out from 0.5 ns on
    devices, _ = stress.core_devices()
    nets = sorted({net for device in devices for net in device[3:]} - {"0"})
    columns = {stress.vector_name(net): [1.0] * len(TIME) for net in nets}
    columns["v(xcore.xpm0.charge_a)"] = [2.0] + [1.0] * (len(TIME) - 1)
    write_raw(tmp_path / "stress.raw", TIME, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress.py", "core"]) == 0
    assert "lv_gate_max_v = 2" in capsys.readouterr().out
    assert stress.main(["stress.py", "core", "0.5e-9"]) == 0
    assert "lv_gate_max_v = 1" in capsys.readouterr().out
    assert stress.main(["stress.py", "core", "9.5e-9"]) == 1


def test_command_fails_on_a_missing_net(tmp_path, monkeypatch):
    core_raw(tmp_path / "stress.raw")
    path = tmp_path / "stress.raw"
    text = path.read_text().replace("v(xcore.xpm1.xdrvc_a_x)", "v(xcore.xpm1.renamed)")
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress.py", "core"]) == 1


def test_command_fails_without_a_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress.py", "collapse"]) == 1
    assert stress.main(["stress.py"]) == 2


def collapse_raw(path, end_level):
    devices, _ = stress.stress_devices()
    nets = sorted({net for device in devices for net in device[3:]} - {"0"})
    columns = {stress.vector_name(net): [0.0] * len(TIME) for net in nets}
    # out falls from 6.0 V to end_level, every other net at 0 V
    columns["v(out)"] = ramp(TIME, 6.0, end_level)
    write_raw(path, TIME, columns)


def test_collapse_known_answer(tmp_path, monkeypatch, capsys):
    # out falls linearly from 6 V to 5 V in 10 ns: above 5.5 V for 5 ns
    collapse_raw(tmp_path / "stress.raw", 5.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress.py", "collapse"]) == 0
    printed = capsys.readouterr().out
    assert "oxide_over_us = 0.005" in printed
    assert "g5_gate_max_v = 6" in printed


def test_collapse_that_ends_above_the_rating_fails(tmp_path, monkeypatch):
    collapse_raw(tmp_path / "stress.raw", 5.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress.py", "collapse"]) == 1
