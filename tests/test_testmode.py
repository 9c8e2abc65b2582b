#----------------------------------------------------------------------
# test_testmode.py  known answers for the test-mode read
#----------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import testmode  # noqa: E402
from bursts import MeasureError  # noqa: E402

VDD = 1.45
STEP = 10e-9
DISCHARGE_AT = 0.5e-6
SELECT_AT = 2e-6
STOP = SELECT_AT + 17.2e-6
MODULE_PERIOD = 500e-9
VNL = 3.9 * VDD
TAU = 12e-6

LEVELS = {0: (0, 1, 1, 1, 1, 0, 0), 6: testmode.DISCHARGE, 1: testmode.MODULE0}


def run(gain=0.997, settle=TAU, vnl=VNL, low=0.0, start=0.0, mon_start=3.0 / 12, rise=0.3e-6,
        clock=True, modes=None, extra=(), stop=STOP):
    """A test-mode read: normal mode, a discharge to low, then module 0 pumping out to vnl.

    out starts at start and mon at mon_start. In mode 6 out falls at
    2.5 V/us to low, and in mode 1 it rises to vnl with time constant rise.
    mon follows gain * out / 12 with time constant settle while monen is
    high and holds otherwise. extra holds (clock, time) pairs of single
    edges on ck1..ck3.
    """
    modes = modes or [(0.0, 0), (DISCHARGE_AT, 6), (SELECT_AT, 1)]
    count = int(round(stop / STEP)) + 1
    time = [k * STEP for k in range(count)]
    columns = {name: [] for name in testmode.NAMES}
    out, mon = start, mon_start
    for t in time:
        mode = [number for begin, number in modes if t >= begin][-1]
        levels = dict(zip(testmode.CONTROLS, LEVELS[mode]))
        if mode == 6:
            out = max(low, out - 2.5e6 * STEP)
        elif mode == 1:
            out = vnl - (vnl - out) * math.exp(-STEP / rise)
        if levels["monen"]:
            mon = gain * out / 12 - (gain * out / 12 - mon) * math.exp(-STEP / settle)
        running = clock and mode == 1 and t >= SELECT_AT + 0.1e-6
        phase = int((t - SELECT_AT) / (MODULE_PERIOD / 2)) % 2 if running else 0
        clocks = {"ck0": VDD * phase, "ck1": 0.0, "ck2": VDD, "ck3": VDD}
        for name, at in extra:
            if t >= at:
                clocks[name] = VDD - clocks[name]
        columns["out"].append(out)
        columns["mon"].append(mon)
        columns["vdd"].append(VDD)
        for name in ("ck0", "ck1", "ck2", "ck3"):
            columns[name].append(clocks[name])
        for name in testmode.CONTROLS:
            columns[name].append(VDD * levels[name])
    return time, columns


def write_wave(path, time, columns):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {columns[name][index]:.9e}" for name in testmode.NAMES) + "\n")


#----------------------------------------------------------------------
# equations
#----------------------------------------------------------------------
def test_no_load_voltage():
    assert testmode.no_load_voltage(1.5, 0.0) == pytest.approx(6.0, abs=1e-12)
    assert testmode.no_load_voltage(1.55, 0.009) == pytest.approx(1.55 * 4.036081 / 1.027081, rel=1e-9)


def test_settled_tail_from_below_and_above():
    assert testmode.settled_tail(0.5, 0.75, 0.875) == pytest.approx(0.125, rel=1e-9)
    assert testmode.settled_tail(1.5, 1.25, 1.125) == pytest.approx(0.125, rel=1e-9)


def test_settled_level_from_below_and_above():
    assert testmode.settled_level(0.5, 0.75, 0.875) == pytest.approx(1.0, rel=1e-9)
    assert testmode.settled_level(1.5, 1.25, 1.125) == pytest.approx(1.0, rel=1e-9)


def test_settled_level_of_a_still_series():
    assert testmode.settled_level(2.0, 2.0, 2.0) == 2.0


def test_time_constant_of_three_reads():
    def level(t):
        return 0.45 - 0.2 * math.exp(-t / 12e-6)
    values = [level(t) for t in (9e-6, 13e-6, 17e-6)]
    assert testmode.time_constant(*values, 4e-6) == pytest.approx(12e-6, rel=1e-9)
    falling = [0.9 - level(t) for t in (9e-6, 13e-6, 17e-6)]
    assert testmode.time_constant(*falling, 4e-6) == pytest.approx(12e-6, rel=1e-9)


def test_settled_tail_refuses_a_run_that_does_not_close_in():
    with pytest.raises(MeasureError):
        testmode.settled_tail(0.5, 0.6, 0.8)
    with pytest.raises(MeasureError):
        testmode.settled_tail(0.5, 0.6, 0.55)
    with pytest.raises(MeasureError):
        testmode.time_constant(0.5, 0.6, 0.8, 4e-6)


#----------------------------------------------------------------------
# known reads
#----------------------------------------------------------------------
def test_known_read():
    figures = testmode.measure(*run(gain=0.997))
    assert figures["mon_err_pct"] == pytest.approx(0.3, abs=0.005)
    assert figures["other_edges"] == 0
    assert figures["out_v"] == pytest.approx(VNL, rel=1e-4)
    assert figures["mon_v"] == pytest.approx(0.997 * VNL / 12, rel=1e-4)
    assert figures["discharge_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["discharge_mon_v"] == pytest.approx(3.0 * math.exp(-(SELECT_AT - DISCHARGE_AT) / TAU), rel=2e-3)
    assert figures["mon_tau_us"] == pytest.approx(1e6 * TAU, rel=1e-3)
    assert figures["vdd_v"] == pytest.approx(VDD, rel=1e-9)
    assert figures["module_edges"] == pytest.approx(2 * (STOP - SELECT_AT) / MODULE_PERIOD, abs=2)


def test_monitor_above_and_below_read_alike():
    high = testmode.measure(*run(gain=1.003))["mon_err_pct"]
    low = testmode.measure(*run(gain=0.997))["mon_err_pct"]
    assert high == pytest.approx(0.3, abs=0.005)
    assert low == pytest.approx(0.3, abs=0.005)


def test_monitor_at_a_sixth_reads_double():
    assert testmode.measure(*run(gain=2.0))["mon_err_pct"] == pytest.approx(100.0, abs=0.5)


def test_lag_of_the_monitor_is_extrapolated():
    """The last read still lags by several percent, and the extrapolation removes it."""
    figures = testmode.measure(*run(gain=1.0))
    assert figures["mon_err_pct"] < 0.01
    assert 5.0 < figures["mon_tail_pct"] < 20.0
    assert figures["mon_last_v"] < 0.95 * VNL / 12


def test_fast_monitor_reads_settled():
    figures = testmode.measure(*run(gain=0.997, settle=1e-6))
    assert figures["mon_err_pct"] == pytest.approx(0.3, abs=0.005)
    assert figures["mon_tail_pct"] < 0.01


#----------------------------------------------------------------------
# isolation
#----------------------------------------------------------------------
def test_other_edges_count_only_while_module_0_is_selected():
    early = testmode.measure(*run(extra=[("ck1", 1.5e-6), ("ck3", 10e-6), ("ck3", 11e-6), ("ck3", 12e-6)]))
    assert early["other_edges"] == 3
    late = testmode.measure(*run(extra=[("ck3", 1.5e-6), ("ck1", 10e-6), ("ck1", 11e-6), ("ck1", 12e-6)]))
    assert late["other_edges"] == 3


def test_edge_just_after_selection_counts():
    figures = testmode.measure(*run(extra=[("ck2", SELECT_AT + 50e-9)]))
    assert figures["other_edges"] == 1


#----------------------------------------------------------------------
# runs that must not pass
#----------------------------------------------------------------------
def test_loop_left_closed_fails():
    with pytest.raises(MeasureError, match="V_NL"):
        testmode.measure(*run(vnl=4.5))


def test_dead_module_fails():
    with pytest.raises(MeasureError, match="stands still"):
        testmode.measure(*run(clock=False))
    with pytest.raises(MeasureError):
        testmode.measure(*run(vnl=2.5))


def test_read_without_discharge_fails():
    """From the end of another module's read: no discharge, one that stops short, one read too soon."""
    previous = dict(start=5.6, mon_start=5.6 / 12)
    with pytest.raises(MeasureError, match="no discharge"):
        testmode.measure(*run(modes=[(0.0, 0), (SELECT_AT, 1)], **previous))
    with pytest.raises(MeasureError, match="not discharged"):
        testmode.measure(*run(low=3.5, **previous))
    with pytest.raises(MeasureError, match=r"out at 1\.\d+ V and 12 mon at 5"):
        testmode.measure(*run(**previous))


def test_unsettled_monitor_fails():
    with pytest.raises(MeasureError, match="more than"):
        testmode.measure(*run(settle=100e-6))


def test_unsettled_output_fails():
    with pytest.raises(MeasureError, match="still moves"):
        testmode.measure(*run(rise=4e-6))


def test_module_not_selected_at_the_end_fails():
    with pytest.raises(MeasureError, match="not selected"):
        testmode.measure(*run(modes=[(0.0, 0), (DISCHARGE_AT, 6), (SELECT_AT, 1), (15e-6, 6)]))


def test_short_read_fails():
    with pytest.raises(MeasureError, match="too short"):
        testmode.measure(*run(stop=SELECT_AT + 16e-6))


#----------------------------------------------------------------------
# input
#----------------------------------------------------------------------
def test_read_from_file(tmp_path):
    write_wave(tmp_path / "testmode.wave", *run())
    assert testmode.check_run(str(tmp_path))["mon_err_pct"] == pytest.approx(0.3, abs=0.005)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        testmode.check_run(str(tmp_path))
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        assert testmode.main(["testmode.py"]) == 1
    finally:
        del os.environ["SIGNOFF_DIR"]


def test_garbled_file_fails(tmp_path):
    time, columns = run(stop=12e-6)
    path = tmp_path / "testmode.wave"
    write_wave(path, time, columns)
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        testmode.check_run(str(tmp_path))
    lines[100] = " ".join(lines[101].split()[:-2])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="fields"):
        testmode.check_run(str(tmp_path))
