#----------------------------------------------------------------------
# test_model_equation.py  known answers from the real-number model
#----------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import model_bench  # noqa: E402

VNL = 6.0
REQ = 60e3
R_DIV = 14e6

# the first falling clock edge, at 125 ns, lets the modules run
RUN_FROM_NS = 125.0

def one_module(**extra):
    params = {"VNL0": VNL, "REQ0": REQ, "VNL1": 1.0, "REQ1": 1e12, "VNL2": 1.0, "REQ2": 1e12,
              "VNL3": 1.0, "REQ3": 1e12, "R_DIV": R_DIV, "V_LINE": 4.5, "FORCE_LEVEL": 1}
    params.update(extra)
    return params


def settle(time_ns, capacitance, gain=1.0):
    """out of one forced module from 0 V, no load."""
    conductance = gain / REQ + 1 / R_DIV
    final = gain * VNL / REQ / conductance
    tau = capacitance / conductance
    if time_ns <= RUN_FROM_NS:
        return 0.0
    return final * (1 - math.exp(-(time_ns - RUN_FROM_NS) * 1e-9 / tau))


def window_mean(start_ns, stop_ns, capacitance, points=4000):
    step = (stop_ns - start_ns) / points
    return sum(settle(start_ns + (k + 0.5) * step, capacitance) for k in range(points)) / points


def test_one_module_charges_along_its_line(tmp_path):
    capacitance = 200e-12
    values = model_bench.run_model(tmp_path, "line", one_module(C_OUT=capacitance, STEP_NS=5.0))
    assert values["mean_v"] == pytest.approx(window_mean(1000, 5000, capacitance), rel=2e-3)
    assert values["first_v"] < values["last_v"]
    # twice the resistance would give about half the rise
    assert values["mean_v"] > 0.8 * window_mean(1000, 5000, capacitance)


def test_low_out_gain_slows_the_charge(tmp_path):
    capacitance = 200e-12
    params = one_module(C_OUT=capacitance, STEP_NS=5.0, TARGET=2.0, STOP_NS=1e6,
                        GAIN_0V=0.5, GAIN_1V=0.5, GAIN_2V=0.5, GAIN_3V=0.5, GAIN_4V=0.5)
    values = model_bench.run_model(tmp_path, "gain", params)
    conductance = 0.5 / REQ + 1 / R_DIV
    final = 0.5 * VNL / REQ / conductance
    expected = RUN_FROM_NS + capacitance / conductance * math.log(final / (final - 2.0)) * 1e9
    assert values["t_target_ns"] == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("code, setting", [(7, 4.5), (0, 3.8)])
def test_closed_loop_holds_the_setting(tmp_path, code, setting):
    params = {"VNL0": VNL, "REQ0": REQ, "VNL1": VNL, "REQ1": REQ, "VNL2": VNL, "REQ2": REQ, "VNL3": VNL, "REQ3": REQ,
              "C_OUT": 1e-9, "STEP_NS": 5.0, "CODE": code, "FORCE_LEVEL": 0, "I_LOAD": 5e-6,
              "WINDOW_FROM": 60e3, "WINDOW_TO": 100e3, "STOP_NS": 100.1e3}
    values = model_bench.run_model(tmp_path, f"loop{code}", params)
    assert values["mean_v"] == pytest.approx(setting, abs=0.03)


def test_model_that_never_reaches_its_target_fails(tmp_path):
    params = one_module(C_OUT=1e-9, STEP_NS=5.0, TARGET=VNL + 1.0, STOP_NS=20e3)
    with pytest.raises(model_bench.BenchError, match="failed"):
        model_bench.run_model(tmp_path, "never", params)
