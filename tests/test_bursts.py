#----------------------------------------------------------------------
# test_bursts.py  known answers for the burst-cycle figures
#----------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import bursts  # noqa: E402

STEP = 10e-9
PERIOD = 4e-6
ON = 1e-6


def regulated(starts=(1e-6, 5e-6, 9e-6, 13e-6, 17e-6), stop=19e-6, temperature=25.0, sheet=2000.0):
    """Bursts of ON at each start, out a triangle from 4.48 V to 4.52 V."""
    time, columns = [], {name: [] for name in bursts.REGULATE}
    count = int(round(stop / STEP))
    for index in range(count + 1):
        t = index * STEP
        since = [t - start for start in starts if t >= start]
        phase = since[-1] if since else PERIOD - ON + t
        burst = phase < ON
        if burst:
            out = 4.48 + 0.04 * phase / ON
        else:
            out = 4.52 - 0.04 * (phase - ON) / (PERIOD - ON)
        time.append(t)
        columns["out"].append(out)
        columns["pump_on"].append(1.5 if burst else 0.0)
        columns["vdd"].append(1.5)
        columns["isup"].append(-300e-6 if burst else -20e-6)
        columns["istring"].append(0.3e-6)
        columns["vset"].append(4.5)
        columns["temperature"].append(temperature)
        columns["sheet"].append(sheet)
        columns["iload"].append(20e-6)
    return time, columns


def write_wave(path, time, columns, names):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {columns[name][index]:.9e}" for name in names) + "\n")


#----------------------------------------------------------------------
# burst detection
#----------------------------------------------------------------------
def test_starts_are_rising_edges():
    time, columns = regulated()
    starts = bursts.burst_starts(time, columns["pump_on"], 0.75)
    assert [s * 1e6 for s in starts] == pytest.approx([1.0, 5.0, 9.0, 13.0, 17.0], abs=0.01)


def test_chatter_inside_a_burst_is_merged():
    time = [i * STEP for i in range(1001)]
    pump_on = [0.0] * len(time)
    for i, t in enumerate(time):
        if 1e-6 <= t < 1.5e-6 or 1.7e-6 <= t < 2e-6 or 6e-6 <= t < 7e-6:
            pump_on[i] = 1.5
    starts = bursts.burst_starts(time, pump_on, 0.75)
    assert [s * 1e6 for s in starts] == pytest.approx([1.0, 6.0], abs=0.01)


def test_window_needs_a_whole_cycle():
    with pytest.raises(bursts.MeasureError):
        bursts.cycle_window([1e-6, 9e-6], 2e-6)
    assert bursts.cycle_window([1e-6, 5e-6, 9e-6], 2e-6) == (5e-6, 9e-6)


#----------------------------------------------------------------------
# figures with known answers
#----------------------------------------------------------------------
def test_regulate_known_answer():
    time, columns = regulated()
    figures = bursts.regulate_figures(time, columns, 2e-6)
    assert figures["window_us"] == pytest.approx(12.0, abs=0.02)
    assert figures["vout_v"] == pytest.approx(4.50, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(40.0, abs=0.2)
    # 4.5 V x 20 uA over 1.5 V x (300 uA x 1 + 20 uA x 3) / 4; edges take one sample
    assert figures["efficiency_pct"] == pytest.approx(100 * 4.5 * 20 / (1.5 * 90), rel=1e-2)
    assert figures["divider_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["code_err_pct"] == pytest.approx(0.0, abs=3e-3)


def test_code_error_is_a_magnitude():
    time, columns = regulated()
    columns["vset"] = [4.6] * len(time)
    high = bursts.regulate_figures(time, columns, 2e-6)["code_err_pct"]
    columns["vset"] = [4.4] * len(time)
    low = bursts.regulate_figures(time, columns, 2e-6)["code_err_pct"]
    assert high == pytest.approx(100 * 0.1 / 4.6, rel=1e-3)
    assert low == pytest.approx(100 * 0.1 / 4.4, rel=1e-3)


def test_divider_current_gets_the_kit_temperature_coefficient():
    # 105 C at low sheet resistance: 1 - 2.32e-3 x 80 + 2.7e-6 x 6400 = 0.83168
    assert bursts.xhigh_tc_factor(105.0, 1700.0) == pytest.approx(0.83168, rel=1e-5)
    assert bursts.xhigh_tc_factor(-40.0, 2300.0) == pytest.approx(1 + 2.62e-3 * 65 + 2.7e-6 * 4225, rel=1e-5)
    time, columns = regulated(temperature=105.0, sheet=1700.0)
    hot = bursts.regulate_figures(time, columns, 2e-6)["divider_ua"]
    time, columns = regulated(temperature=-40.0, sheet=1700.0)
    cold = bursts.regulate_figures(time, columns, 2e-6)["divider_ua"]
    assert hot == pytest.approx(0.3 / 0.83168, rel=1e-4)
    assert cold < 0.3 < hot


@pytest.mark.parametrize("first", ["peak", "trough"])
def test_ripple_in_both_orders(first):
    time = [i * 1e-7 for i in range(101)]
    values = [4.5] * 101
    values[30 if first == "peak" else 70] = 4.56
    values[70 if first == "peak" else 30] = 4.47
    low, high = bursts.extremes(time, values, 0.0, 1e-5)
    assert (low, high) == (4.47, 4.56)


def test_idle_known_answer():
    time, columns = regulated(starts=(3e-6, 13e-6), stop=20e-6)
    figures = bursts.idle_figures(time, {name: columns[name] for name in bursts.IDLE})
    # one burst of 1 us at 300 uA in a 10 us cycle, 20 uA otherwise; edges take one sample
    assert figures["cycle_us"] == pytest.approx(10.0, abs=0.02)
    assert figures["supply_ua"] == pytest.approx((300 * 1 + 20 * 9) / 10, rel=1e-2)


#----------------------------------------------------------------------
# bad input must fail
#----------------------------------------------------------------------
def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bursts.main(["bursts.py", "regulate", "8e-6"]) == 1
    assert bursts.main(["bursts.py", "idle"]) == 1


@pytest.mark.parametrize("line", [
    "1e-9 4.5 1e-9 0.0\n",
    "1e-9 abc " + "1e-9 0 " * 8 + "\n",
    "1e-9 nan " + "1e-9 0 " * 8 + "\n",
])
def test_garbled_file_fails(tmp_path, line):
    path = tmp_path / "regulate.wave"
    good = " ".join(["0 0"] * 9) + "\n"
    path.write_text(good + line + good)
    with pytest.raises(bursts.MeasureError):
        bursts.read_wave(str(path), bursts.REGULATE)


def test_too_few_bursts_fail(tmp_path, monkeypatch):
    time, columns = regulated(starts=(1e-6, 5e-6), stop=8e-6)
    write_wave(tmp_path / "regulate.wave", time, columns, bursts.REGULATE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bursts.main(["bursts.py", "regulate", "2e-6"]) == 1


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    time, columns = regulated()
    write_wave(tmp_path / "regulate.wave", time, columns, bursts.REGULATE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bursts.main(["bursts.py", "regulate", "2e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["vout_v"]), 4.5, abs_tol=1e-3)
    assert math.isclose(float(printed["ripple_mv"]), 40.0, abs_tol=0.3)
