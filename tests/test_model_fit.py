#----------------------------------------------------------------------
# test_model_fit.py  known answers for the model's fit
#----------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import load_line  # noqa: E402
import model_bench  # noqa: E402
from load_line import FitError  # noqa: E402

VNL = 5.62
REQ = 61.5e3
TARGET = 7.5e-6


def held(volts, vnl=VNL, req=REQ):
    return [(v, (vnl - v) / req) for v in volts]


#----------------------------------------------------------------------
# load line
#----------------------------------------------------------------------
def test_line_through_points_around_the_target_is_recovered():
    line = load_line.fit_load_line(held([5.3, 5.05, 4.8, 4.55]), TARGET)
    assert line.vnl == pytest.approx(VNL, rel=1e-9)
    assert line.req == pytest.approx(REQ, rel=1e-9)
    assert line.volts(TARGET) == pytest.approx(VNL - TARGET * REQ)


def test_points_far_from_the_target_are_left_out():
    # a bent end at low out must not pull the line
    points = held([5.3, 5.05, 4.8]) + [(2.0, 0.5 * (VNL - 2.0) / REQ)]
    line = load_line.fit_load_line(points, TARGET)
    assert len(line.points) == 3
    assert line.req == pytest.approx(REQ, rel=1e-9)


def test_halved_resistance_is_seen():
    line = load_line.fit_load_line(held([5.45, 5.3, 5.15, 5.0], req=REQ / 2), TARGET)
    assert line.req == pytest.approx(REQ / 2, rel=1e-9)
    assert line.req / REQ < 0.6


def test_current_rising_with_out_fails():
    points = [(v, (v - 4.0) / REQ) for v in (4.3, 4.5, 4.7, 4.9)]
    with pytest.raises(FitError, match="does not pump"):
        load_line.fit_load_line(points, TARGET)


def test_points_on_one_side_of_the_target_fail():
    with pytest.raises(FitError, match="both sides"):
        load_line.fit_load_line(held([5.45, 5.4, 5.35]), TARGET)


def test_point_that_is_not_a_number_fails():
    with pytest.raises(FitError, match="finite"):
        load_line.fit_load_line(held([5.3, 5.05]) + [(float("nan"), 1e-5)], TARGET)


def test_no_further_hold_once_the_target_is_bracketed():
    assert load_line.next_hold(held([5.3, 5.05, 4.8, 4.55]), TARGET, 0.2) is None


def test_weak_module_gets_a_lower_hold():
    # every hold gives less than the target
    assert load_line.next_hold(held([5.5, 5.45, 5.4], vnl=5.56), TARGET, 0.2) == pytest.approx(5.2)


def test_strong_module_gets_a_higher_hold():
    assert load_line.next_hold(held([5.0, 4.8, 4.6]), TARGET, 0.2) == pytest.approx(5.2)


@pytest.mark.parametrize("order", [1, -1])
def test_holds_that_straddle_the_band_are_split(order):
    # 1.3 uA and 16.3 uA lie outside the band on either side
    points = held([5.54, 4.62, 5.9])[::order]
    assert load_line.next_hold(points, TARGET, 0.2) == pytest.approx((5.54 + 4.62) / 2)


def test_low_out_gains_against_the_line():
    line = load_line.LoadLine(VNL, REQ, [])
    table = {0.0: 0.5 * VNL / REQ, 1.0: 0.6 * (VNL - 1) / REQ, 2.0: 0.8 * (VNL - 2) / REQ,
             3.0: 0.9 * (VNL - 3) / REQ, 4.0: (VNL - 4) / REQ}
    assert load_line.low_out_gains(table, line) == pytest.approx([0.5, 0.6, 0.8, 0.9, 1.0])


def test_missing_low_out_point_fails():
    line = load_line.LoadLine(VNL, REQ, [])
    with pytest.raises(FitError, match="at 3 V"):
        load_line.low_out_gains({0.0: 1e-5, 1.0: 1e-5, 2.0: 1e-5, 4.0: 1e-5}, line)


@pytest.mark.parametrize("points", [[(5e-6, 0.40), (10e-6, 0.50)], [(10e-6, 0.50), (5e-6, 0.40)]])
def test_interpolation_at_the_target_in_either_order(points):
    assert load_line.interpolate_at(points, TARGET) == pytest.approx(0.45)


def test_interpolation_outside_the_points_fails():
    with pytest.raises(FitError):
        load_line.interpolate_at([(1e-6, 0.4), (2e-6, 0.5)], TARGET)


#----------------------------------------------------------------------
# equations
#----------------------------------------------------------------------
def test_vnl_equation():
    assert load_line.vnl_equation(0.0, 1.5) == pytest.approx(6.0)
    assert load_line.vnl_equation(0.01, 1.0) == pytest.approx(4.0401 / 1.0301)


def test_req_equation():
    assert load_line.req_equation(14.5e-12) == pytest.approx(3 / (4e6 * 14.5e-12))


def test_efficiency_equation():
    # by hand: 4.5 (5.8 - 4.5) / (4 1.55 (6.2 - 4.5)) = 5.85 / 10.54
    assert load_line.efficiency_equation(4.5, 5.8, 1.55) == pytest.approx(5.85 / 10.54, rel=1e-9)
    # an ideal pump, V_NL = 4 VDD, gives out over four times the supply
    assert load_line.efficiency_equation(5.0, 5.999999, 1.5) == pytest.approx(5.0 / 6.0, rel=1e-5)
    # the loss grows as out nears V_NL
    assert load_line.efficiency_equation(5.6, 5.8, 1.55) < load_line.efficiency_equation(5.0, 5.8, 1.55)


def test_efficiency_equation_takes_a_fitted_vnl_above_four_vdd():
    # a weak module's line, extrapolated from holds near 4.4 V
    assert load_line.efficiency_equation(4.409, 5.889, 1.45) == pytest.approx(4.409 * 1.48 / (5.8 * 1.391))


@pytest.mark.parametrize("vout, vnl, vdd", [(5.9, 5.8, 1.55), (6.3, 6.5, 1.55), (4.5, 5.8, 0.0),
                                            (float("nan"), 5.8, 1.55), (4.5, float("inf"), 1.55)])
def test_efficiency_equation_refuses_an_impossible_point(vout, vnl, vdd):
    with pytest.raises(load_line.FitError):
        load_line.efficiency_equation(vout, vnl, vdd)


def test_stackup_efficiency():
    # no parasitic: out over four times the supply
    assert load_line.stackup_efficiency(5.2, 7.5e-6, 1.45, 0.0, 14.5e-12) == pytest.approx(5.2 / 5.8)
    # 1% bottom plates at 1.45 V and 5.2 V, by hand: t1 = 2.7, t2 = 3.95
    loss = 4e6 * 0.01 * 14.5e-12 * (2 * 2.7 + 3 * 3.95 + 1.45)
    expected = 5.2 * 7.5e-6 / (1.45 * (4 * 7.5e-6 + loss))
    assert load_line.stackup_efficiency(5.2, 7.5e-6, 1.45, 0.01, 14.5e-12) == pytest.approx(expected)


@pytest.mark.parametrize("start", [5.25, 5.15])
def test_settled_output_from_a_first_order_settle(start):
    final, tau, step = 5.2, 3.1e-6, 1e-9
    time = [k * step for k in range(5001)]
    wave = [final + (start - final) * math.exp(-t / tau) for t in time]
    mean = load_line.window_mean(time, wave, 1e-6, 5e-6)
    first = load_line.window_mean(time, wave, 1e-6, 1.5e-6)
    last = load_line.window_mean(time, wave, 4.5e-6, 5e-6)
    settled = load_line.settled_output(mean, first, last, 3.5e-6, tau)
    assert settled == pytest.approx(final, abs=0.5e-3)
    assert abs(mean - final) > 10e-3


def test_window_mean_of_a_square_wave():
    time = [0.0, 1.0, 1.0 + 1e-9, 2.0, 2.0 + 1e-9, 3.0]
    wave = [1.0, 1.0, 3.0, 3.0, 1.0, 1.0]
    assert load_line.window_mean(time, wave, 0.5, 2.0) == pytest.approx((0.5 * 1 + 1 * 3) / 1.5, rel=1e-6)


def test_window_outside_the_run_fails():
    with pytest.raises(FitError, match="outside"):
        load_line.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


#----------------------------------------------------------------------
# netlist
#----------------------------------------------------------------------
def module_netlist(bottom="126f", across="0.6476p", skip=None):
    lines = ["* test", ".subckt pump_module vdd vss ck out"]
    for k in "123":
        for h in "ab":
            if skip == f"{k}_{h}":
                continue
            lines += [f"X{k}{h}{u} t{k}_{h} b{k}_{h} {load_line.MIM} l=30 w=30" for u in range(8)]
            lines += [f"Cb{k}{h} b{k}_{h} vss {bottom}", f"Ct{k}{h} b{k}_{h} t{k}_{h} {across}",
                      f"Cx{k}{h} t{k}_{h} vss 20f"]
    lines += ["X99 xphase_e11 vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7", "Cw9 b1_a charge_a", "+ 5.6f", ".ends"]
    return "\n".join(lines)


def test_buckets_and_bottom_plate_ratio():
    found = load_line.buckets(module_netlist())
    mim = {name: 14.54e-12 for name in found}
    assert sorted(found) == ["1_a", "1_b", "2_a", "2_b", "3_a", "3_b"]
    assert len(found["3_b"].units) == 8
    assert found["1_a"].bottom == pytest.approx(131.6e-15)
    assert found["2_b"].bottom == pytest.approx(126e-15)
    assert load_line.bucket_capacitance(found["1_a"], mim) == pytest.approx(14.54e-12 + 0.6476e-12)
    ratio = load_line.bottom_plate_ratio(found, mim)
    assert ratio == pytest.approx((5 * 126e-15 + 131.6e-15) / 6 / (14.54e-12 + 0.6476e-12))
    assert load_line.nominal_mim(found)["2_a"] == pytest.approx(8 * 2e-15 * 900)


def test_bucket_without_measured_mim_fails():
    found = load_line.buckets(module_netlist())
    with pytest.raises(FitError, match="3_a"):
        load_line.bottom_plate_ratio(found, {name: 14.5e-12 for name in found if name != "3_a"})


def test_bucket_without_units_fails():
    with pytest.raises(FitError, match="3_b"):
        load_line.buckets(module_netlist(skip="3_b"))


def test_garbled_capacitor_fails():
    with pytest.raises(FitError, match="not a number"):
        load_line.buckets(module_netlist(bottom="12x6f"))


def test_netlist_without_the_module_fails():
    with pytest.raises(FitError, match="no subcircuit"):
        load_line.buckets(".subckt other a b\n.ends\n")


@pytest.mark.parametrize("text, value", [("14.5p", 14.5e-12), ("1meg", 1e6), ("6.4759e-13", 6.4759e-13),
                                         ("-2.5u", -2.5e-6), ("3k", 3e3)])
def test_spice_numbers(text, value):
    assert load_line.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3", "nan"])
def test_garbled_numbers_fail(text):
    with pytest.raises(FitError):
        load_line.spice_number(text)


#----------------------------------------------------------------------
# bench input
#----------------------------------------------------------------------
def test_log_errors_are_found():
    log = "Circuit: x\nWarning : IC on non-existent node xh0.b1_a\nNo. of Data Rows : 100\n"
    assert len(model_bench.spice_errors(log)) == 1
    assert model_bench.spice_errors("Circuit: x\nNo. of Data Rows : 100\n") == []
    assert model_bench.spice_errors("meas tran x avg i(v) from=1u to=2u failed!\n")


def test_wave_with_a_short_row_fails(tmp_path):
    path = tmp_path / "core.wave"
    path.write_text("0 5.2 0 -1e-4\n5e-9 5.2 5e-9 -1e-4\n1e-8 5.2\n")
    with pytest.raises(model_bench.BenchError, match="fields"):
        model_bench.read_wave(path, ["out", "supply"])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no waveform"):
        model_bench.read_wave(tmp_path / "none.wave", ["out"])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["model_bench.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
