#----------------------------------------------------------------------
# test_module_charge.py  known answers for the charge accounting
#----------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import module_charge  # noqa: E402
from module_charge import ChargeError  # noqa: E402

VDD = 1.5
PERIOD = 500e-9
NS = 1e-9

# phase edges in ns within a period, in the order the fixed module makes them
EDGES = {
    "charge_b": [(0, "fall"), (300, "rise")],
    "nstack_b": [(10, "fall"), (280, "rise")],
    "nstack_a": [(30, "rise"), (270, "fall")],
    "charge_a": [(50, "rise"), (250, "fall")],
}
START_LEVEL = {"charge_b": VDD, "nstack_b": VDD, "nstack_a": 0.0, "charge_a": 0.0}


def near(value, rel=1e-6):
    """Relative match with no absolute floor, because charges here are below 1e-12."""
    return pytest.approx(value, rel=rel, abs=0.0)


def breakpoints(periods):
    points = set()
    for k in range(periods + 1):
        for edges in EDGES.values():
            for edge, _ in edges:
                t = k * 500 + edge
                points.update((t - 0.5, t + 0.5))
        points.update(k * 500 + x for x in range(0, 500))
    return sorted(t * NS for t in points if t >= 0)


def phase(time, name):
    values = []
    for t in time:
        local = (t / NS) % 500
        level = START_LEVEL[name]
        for edge, direction in EDGES[name]:
            if local >= edge + 0.5:
                level = VDD if direction == "rise" else 0.0
            elif local > edge - 0.5:
                share = local - (edge - 0.5)
                level = VDD * share if direction == "rise" else VDD * (1 - share)
                break
        values.append(level)
    return values


def pulse(time, amps, start_ns, stop_ns):
    """Trapezoid of amps, 1 ns ramps starting at start_ns and stop_ns, in every period."""
    values = []
    for t in time:
        local = (t / NS) % 500
        if start_ns <= local < start_ns + 1:
            values.append(amps * (local - start_ns))
        elif start_ns + 1 <= local < stop_ns:
            values.append(amps)
        elif stop_ns <= local < stop_ns + 1:
            values.append(amps * (stop_ns + 1 - local))
        else:
            values.append(0.0)
    return values


def run(periods=3, currents=None):
    time = breakpoints(periods + 1)
    columns = {f"v(xdut.{name})": phase(time, name) for name in EDGES}
    columns["i(vsup)"] = [0.0] * len(time)
    columns["i(vhold)"] = [0.0] * len(time)
    terminals = []
    for source, (net, amps, start, stop) in (currents or {}).items():
        columns[f"i(v.xdut.{source})"] = pulse(time, amps, start, stop)
        terminals.append((source, "d", net, source))
    return time, columns, terminals


def account(time, columns, terminals, periods=3, caps=()):
    start, stop = module_charge.window(time, columns, VDD, 0.2e-6, periods)
    return module_charge.account(time, columns, terminals, {}, list(caps), VDD, start, stop, periods)


#----------------------------------------------------------------------
# netlist
#----------------------------------------------------------------------
NETLIST = """* two switches
.subckt pump_module vdd vss ck out
X1 t2_b gate_a vdd vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=8 l=0.5
X2 inner gate_a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
C1 t2_b vss 1f
.ends
"""


def test_sense_sources_sit_on_pumped_nets_only():
    text, terminals = module_charge.sensed_netlist(NETLIST)
    assert ("x1", "d", "t2_b", "vsense_x1_d") in terminals
    assert ("x1", "s", "vdd", "vsense_x1_s") in terminals
    assert not [t for t in terminals if t[0] == "x2"]
    assert "vsense_x1_d t2_b sense_x1_d 0" in text
    assert "X1 sense_x1_d gate_a sense_x1_s vss" in text


def test_hierarchical_module_fails():
    text = NETLIST.replace("C1 t2_b vss 1f", "xdrv t2_b gate_a lsdrv")
    with pytest.raises(ChargeError, match="not flat"):
        module_charge.sensed_netlist(text)


def test_netlist_without_the_module_fails():
    with pytest.raises(ChargeError, match="no subcircuit"):
        module_charge.sensed_netlist(NETLIST.replace("pump_module", "other"))


def test_devices_take_their_schematic_names():
    extracted = {"x7": ("sky130_fd_pr__pfet_g5v0d10v5", "t3_b", "t3_a", "out", "well_b"),
                 "x8": ("sky130_fd_pr__nfet_01v8", "a", "g", "b", "vss")}
    schematic = [("xrect_b", "g5", "p", "out", "t3_a", "t3_b", "well_b"),
                 ("xone", "lv", "n", "a", "g", "b", "vss"), ("xtwo", "lv", "n", "b", "g", "a", "vss")]
    names = module_charge.schematic_names(extracted, schematic)
    assert names["x7"] == "rect_b"
    # two schematic devices fit, so the extracted name stays
    assert names["x8"] == "x8"


#----------------------------------------------------------------------
# accounting
#----------------------------------------------------------------------
def test_charge_from_a_stacked_t2_costs_two_thirds():
    # 2 uA for 100 ns from t2_b while half b is stacked and half a charges
    time, columns, terminals = run(currents={"drv": ("t2_b", 2e-6, 100, 200)})
    result = account(time, columns, terminals)
    charge = 2e-6 * 100e-9
    assert result["rows"][("drv", "d", "t2_b")]["a charges"] == near(charge)
    assert result["losses"][("drv", "d", "t2_b")] == near(2 / 3 * charge)
    assert result["states"]["a charges"] == {"a": "charge", "b": "stack"}


def test_weights_follow_the_net_and_the_state():
    time, columns, terminals = run(currents={
        "low": ("t1_a", 1e-6, 400, 450),      # a stacked: a third
        "top": ("t3_a", 1e-6, 400, 450),      # a stacked: all of it
        "loose": ("t3_a", 1e-6, 255, 262),    # a floating: none
        "back": ("out", -1e-6, 255, 262),     # out at any time: all of it, sign kept
    })
    losses = account(time, columns, terminals)["losses"]
    charge = 1e-6 * 50e-9
    assert losses[("low", "d", "t1_a")] == near(charge / 3)
    assert losses[("top", "d", "t3_a")] == near(charge)
    assert losses[("loose", "d", "t3_a")] == pytest.approx(0.0, abs=1e-21)
    assert losses[("back", "d", "out")] == near(-1e-6 * 7e-9)


def test_capacitor_on_a_stacked_net_is_counted():
    time, columns, terminals = run()
    # t2_a falls by 1 V while half a charges and rises again while it is stacked
    columns["v(xdut.t2_a)"] = [1.0 - v for v in pulse(time, 1.0, 100, 400)]
    result = account(time, columns, terminals, caps=[("t2_a", "vss", 10e-15)])
    per = result["caps"][("c(t2_a,vss)", "c", "t2_a")]
    assert per["a charges"] == near(-10e-15)
    assert per["b charges"] == near(10e-15)
    assert result["losses"][("c(t2_a,vss)", "c", "t2_a")] == near(2 / 3 * 10e-15)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_largest_path_is_picked_in_either_order(order):
    first, second = order
    losses = {("one", "d", "t2_a"): first * 1e-13, ("two", "s", "t2_b"): second * 1e-13}
    worst = module_charge.worst_paths(losses, 1)[0]
    assert worst[0][0] == ("one" if first > second else "two")
    assert worst[1] == near(3e-13)


def test_devices_sum_their_terminals():
    losses = {("rect_a", "d", "out"): 3e-13, ("rect_a", "s", "t3_a"): -2e-13, ("drv", "d", "t2_a"): 1.5e-13}
    grouped = module_charge.group_by_device(losses)
    assert grouped["rect_a"] == near(1e-13)
    assert grouped["drv"] == near(1.5e-13)


def test_port_charges_must_balance():
    result = {"supply": 5e-12, "delivered": -1e-12, "nodes": {"vdd": 5e-12, "out": 1e-12}}
    module_charge.check_balance(result)
    result["nodes"]["vdd"] = 2.5e-12
    with pytest.raises(ChargeError, match="supply charge"):
        module_charge.check_balance(result)
    result["nodes"]["vdd"] = 5e-12
    result["nodes"]["out"] = -1e-12
    with pytest.raises(ChargeError, match="out charge"):
        module_charge.check_balance(result)


#----------------------------------------------------------------------
# windows that must fail
#----------------------------------------------------------------------
def test_missing_edge_in_the_window_fails():
    time, columns, terminals = run()
    # b never stacks in the second period, as in a start
    values = columns["v(xdut.nstack_b)"]
    columns["v(xdut.nstack_b)"] = [VDD if 505e-9 <= t <= 790e-9 else v for t, v in zip(time, values)]
    with pytest.raises(ChargeError, match="once a period"):
        account(time, columns, terminals)


def test_window_longer_than_the_run_fails():
    time, columns, terminals = run(periods=1)
    with pytest.raises(ChargeError, match="fewer than"):
        module_charge.window(time, columns, VDD, 0.2e-6, 4)


def test_missing_vector_fails():
    time, columns, terminals = run()
    del columns["v(xdut.charge_b)"]
    with pytest.raises(ChargeError, match="no vector"):
        account(time, columns, terminals)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "module_charge.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "Values:\n 0\t0\n\t1.0\n 1\tnot\n\t2.0\n")
    with pytest.raises(module_charge.stress.StressError):
        module_charge.stress.read_raw(str(path))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert module_charge.main(["module_charge.py"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
