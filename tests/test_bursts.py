#----------------------------------------------------------------------
# test_bursts.py  known answers for the burst-cycle figures
#----------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import bursts  # noqa: E402
import warmstart  # noqa: E402

STEP = 5e-9
VDD = 1.5
ON = 1e-6
SLOPE = -10e3


def regulated(starts=(1e-6, 5e-6, 9e-6), troughs=(4.48, 4.48, 4.48), stop=None, rise=10e-9,
              temperature=25.0, sheet=2000.0, cycles=2, on=ON):
    """Bursts of on at each start; out rises from the cycle's trough and falls at SLOPE in the pause."""
    stop = stop if stop is not None else starts[-1] + 0.8e-6
    peaks = [troughs[k + 1] - SLOPE * (starts[k + 1] - starts[k] - on) for k in range(len(starts) - 1)]
    peaks.append(troughs[-1] + 0.04)
    time, columns = [], {name: [] for name in bursts.REGULATE}
    for index in range(int(round(stop / STEP)) + 1):
        t = index * STEP
        begun = [k for k, start in enumerate(starts) if t >= start]
        if begun:
            k = begun[-1]
            phase = t - starts[k]
            if phase < on:
                out = troughs[k] + (peaks[k] - troughs[k]) * phase / on
            else:
                out = peaks[k] + SLOPE * (phase - on)
        else:
            out = troughs[0] - SLOPE * (starts[0] - t)
        high = [start for start in starts if start <= t < start + on]
        if high:
            level = VDD * min(1.0, (t - high[0]) / rise)
        else:
            ended = [start + on for start in starts if t >= start + on]
            level = VDD * max(0.0, 1.0 - (t - ended[-1]) / rise) if ended else 0.0
        time.append(t)
        columns["out"].append(out)
        columns["pump_on"].append(level)
        columns["vdd"].append(VDD)
        columns["isup"].append(-300e-6 if high else -20e-6)
        columns["istring"].append(0.3e-6)
        columns["vset"].append(4.5)
        columns["temperature"].append(temperature)
        columns["sheet"].append(sheet)
        columns["iload"].append(20e-6)
        columns["cycles"].append(cycles)
    return time, columns


def pulse_train(segments, step=0.5e-9):
    """A waveform through (time, level) corners, sampled every step."""
    time, values = [], []
    for index in range(int(round((segments[-1][0] - segments[0][0]) / step)) + 1):
        t = min(segments[0][0] + index * step, segments[-1][0])
        for (t0, v0), (t1, v1) in zip(segments, segments[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        time.append(t)
    return time, values


def write_wave(path, time, columns, names):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {columns[name][index]:.9e}" for name in names) + "\n")


#----------------------------------------------------------------------
# bursts
#----------------------------------------------------------------------
def test_starts_are_rising_edges():
    time, columns = regulated()
    starts = bursts.burst_starts(time, columns["pump_on"], 0.75)
    assert [s * 1e6 for s in starts] == pytest.approx([1.0, 5.0, 9.0], abs=0.01)


def test_chatter_inside_a_burst_is_merged_and_counted():
    time, pump_on = pulse_train([(0, 0), (1e-6, 0), (1.001e-6, 1.5), (1.5e-6, 1.5), (1.501e-6, 0),
                                 (1.7e-6, 0), (1.701e-6, 1.5), (2e-6, 1.5), (2.001e-6, 0),
                                 (6e-6, 0), (6.001e-6, 1.5), (7e-6, 1.5), (7.001e-6, 0), (8e-6, 0)],
                                step=1e-9)
    assert [s * 1e6 for s in bursts.burst_starts(time, pump_on, 0.75)] == pytest.approx([1.0, 6.0], abs=0.01)
    edge, glitches = bursts.edge_quality(time, pump_on, 1.5)
    assert glitches == 1
    assert edge * 1e9 == pytest.approx(0.8, abs=0.1)


#----------------------------------------------------------------------
# pump_on edges
#----------------------------------------------------------------------
@pytest.mark.parametrize("first", [3e-9, 8e-9])
def test_slowest_edge_in_both_orders(first):
    second = 11e-9 - first
    time, pump_on = pulse_train([(0, 0), (1e-6, 0), (1e-6 + first, 1.5), (3e-6, 1.5), (3e-6 + second, 0),
                                 (6e-6, 0)])
    edge, glitches = bursts.edge_quality(time, pump_on, 1.5)
    # 10% to 90% is 0.8 of a linear edge
    assert edge * 1e9 == pytest.approx(0.8 * 8, abs=0.2)
    assert glitches == 0


def test_plateau_counts_as_a_glitch():
    # creeps to 0.7 V over 300 ns, holds 170 ns, then snaps to 1.65 V
    time, pump_on = pulse_train([(0, 0), (1e-6, 0), (1.3e-6, 0.7), (1.47e-6, 0.7), (1.471e-6, 1.65),
                                 (3e-6, 1.65)])
    edge, glitches = bursts.edge_quality(time, pump_on, 1.65)
    assert glitches == 1
    assert edge * 1e9 > 170


def test_excursion_that_turns_back_counts():
    time, pump_on = pulse_train([(0, 0), (1e-6, 0), (1.05e-6, 0.5), (1.1e-6, 0), (2e-6, 0)])
    edge, glitches = bursts.edge_quality(time, pump_on, 1.5)
    assert (edge, glitches) == (0.0, 1)


def test_step_on_a_falling_edge_counts():
    time, pump_on = pulse_train([(0, 1.65), (1e-6, 1.65), (1.001e-6, 0.75), (1.05e-6, 0.75), (1.051e-6, 0),
                                 (2e-6, 0)])
    edge, glitches = bursts.edge_quality(time, pump_on, 1.65)
    assert glitches == 1
    assert edge * 1e9 == pytest.approx(50, abs=2)


#----------------------------------------------------------------------
# steady cycles
#----------------------------------------------------------------------
def test_packet_known_answer():
    time, columns = regulated()
    runs = bursts.bursts(time, columns["pump_on"], 0.75)
    # 10 mV/us over a 4 us cycle, delivered at 8 transfer instants of a 1 us burst
    assert bursts.steady_cycles(time, columns["out"], runs) * 1e3 == pytest.approx(5.0, rel=0.02)


def test_start_in_the_window_fails():
    time, columns = regulated(troughs=(4.47, 4.48, 4.48))
    runs = bursts.bursts(time, columns["pump_on"], 0.75)
    with pytest.raises(bursts.MeasureError, match="start"):
        bursts.steady_cycles(time, columns["out"], runs)


def test_start_above_the_later_troughs_fails():
    time, columns = regulated(troughs=(4.49, 4.48, 4.48))
    with pytest.raises(bursts.MeasureError, match="start"):
        bursts.regulate_figures(time, columns)


@pytest.mark.parametrize("troughs", [(4.4800, 4.4820, 4.4800), (4.4820, 4.4800, 4.4820)])
def test_unequal_steady_packets_pass(troughs):
    time, columns = regulated(troughs=troughs)
    figures = bursts.regulate_figures(time, columns)
    assert figures["window_us"] == pytest.approx(8.0, abs=0.02)


def test_opening_burst_is_not_a_start():
    time, columns = regulated(starts=(-0.5e-6, 3.5e-6, 7.5e-6, 11.5e-6), troughs=(4.47, 4.48, 4.48, 4.48))
    assert columns["pump_on"][0] == VDD
    figures = bursts.regulate_figures(time, columns)
    assert figures["window_us"] == pytest.approx(8.0, abs=0.02)
    assert figures["vout_v"] == pytest.approx(4.495, abs=1e-4)


def test_window_is_the_last_two_cycles():
    # a run that counted one burst more measures its last two cycles only
    time, columns = regulated(starts=(-0.8e-6, 3.5e-6, 7.5e-6, 11.5e-6, 15.5e-6),
                              troughs=(4.47, 4.46, 4.48, 4.48, 4.48))
    figures = bursts.regulate_figures(time, columns)
    assert figures["window_us"] == pytest.approx(8.0, abs=0.02)
    assert figures["vout_v"] == pytest.approx(4.495, abs=1e-4)


def test_window_needs_two_whole_cycles():
    time, columns = regulated(starts=(1e-6, 5e-6), troughs=(4.48, 4.48))
    with pytest.raises(bursts.MeasureError, match="fewer than 2 whole cycles"):
        bursts.regulate_figures(time, columns)


#----------------------------------------------------------------------
# one whole cycle, for the codes other than the 4.5 V code
#----------------------------------------------------------------------
def test_one_cycle_known_answer():
    time, columns = regulated(starts=(1e-6, 5e-6), troughs=(4.48, 4.48), cycles=1)
    figures = bursts.regulate_figures(time, columns)
    assert figures["window_us"] == pytest.approx(4.0, abs=0.02)
    assert figures["vout_v"] == pytest.approx(4.495, abs=1e-4)
    assert figures["packet_mv"] == pytest.approx(5.0, rel=0.02)


@pytest.mark.parametrize("first", [4.47, 4.49])
def test_one_cycle_with_a_start_fails(first):
    time, columns = regulated(starts=(1e-6, 5e-6), troughs=(first, 4.48), cycles=1)
    with pytest.raises(bursts.MeasureError, match="start"):
        bursts.regulate_figures(time, columns)


def test_one_cycle_takes_the_last_cycle():
    # three starts in a one-cycle run: the last whole cycle is measured
    time, columns = regulated(troughs=(4.46, 4.48, 4.48), cycles=1)
    figures = bursts.regulate_figures(time, columns)
    assert figures["window_us"] == pytest.approx(4.0, abs=0.02)


def test_one_cycle_with_short_bursts():
    # bursts of 0.45 us, a run that stops 0.6 us after the second start
    time, columns = regulated(starts=(1e-6, 5e-6), troughs=(4.48, 4.48), stop=5.6e-6, cycles=1, on=0.45e-6)
    figures = bursts.regulate_figures(time, columns)
    assert figures["window_us"] == pytest.approx(4.0, abs=0.02)


def test_one_cycle_with_short_bursts_and_a_start_fails():
    # packets of 11 mV (40 mV a cycle over 3.6 transfer instants), first trough 20 mV low
    time, columns = regulated(starts=(1e-6, 5e-6), troughs=(4.46, 4.48), stop=5.6e-6, cycles=1, on=0.45e-6)
    with pytest.raises(bursts.MeasureError, match="start"):
        bursts.regulate_figures(time, columns)


def test_one_cycle_needs_the_following_trough():
    # the run stops 0.3 us after the second start, too early for its trough
    time, columns = regulated(starts=(1e-6, 5e-6), troughs=(4.48, 4.48), stop=5.3e-6, cycles=1)
    with pytest.raises(bursts.MeasureError, match="later trough"):
        bursts.regulate_figures(time, columns)


@pytest.mark.parametrize("cycles", [0, 3])
def test_cycle_count_out_of_range_fails(cycles):
    time, columns = regulated(cycles=cycles)
    with pytest.raises(bursts.MeasureError, match="whole cycles"):
        bursts.regulate_figures(time, columns)


#----------------------------------------------------------------------
# regulate figures
#----------------------------------------------------------------------
def test_regulate_known_answer():
    time, columns = regulated()
    figures = bursts.regulate_figures(time, columns)
    assert figures["window_us"] == pytest.approx(8.0, abs=0.02)
    # triangle from 4.48 V to 4.51 V, 1 us up and 3 us down
    assert figures["vout_v"] == pytest.approx(4.495, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(30.0, abs=0.2)
    # 4.495 V x 20 uA over 1.5 V x (300 uA x 1 + 20 uA x 3) / 4
    assert figures["efficiency_pct"] == pytest.approx(100 * 4.495 * 20 / (1.5 * 90), rel=1e-2)
    assert figures["divider_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["code_err_pct"] == pytest.approx(100 * 0.005 / 4.5, rel=1e-2)
    assert figures["edge_ns"] == pytest.approx(8.0, abs=0.1)
    assert figures["glitches"] == 0


def test_code_error_is_a_magnitude():
    time, columns = regulated()
    columns["vset"] = [4.6] * len(time)
    high = bursts.regulate_figures(time, columns)["code_err_pct"]
    columns["vset"] = [4.4] * len(time)
    low = bursts.regulate_figures(time, columns)["code_err_pct"]
    assert high == pytest.approx(100 * 0.105 / 4.6, rel=1e-3)
    assert low == pytest.approx(100 * 0.095 / 4.4, rel=1e-3)


def test_divider_current_gets_the_kit_temperature_coefficient():
    # 105 C at low sheet resistance: 1 - 2.32e-3 x 80 + 2.7e-6 x 6400 = 0.83168
    assert bursts.xhigh_tc_factor(105.0, 1700.0) == pytest.approx(0.83168, rel=1e-5)
    assert bursts.xhigh_tc_factor(-40.0, 2300.0) == pytest.approx(1 + 2.62e-3 * 65 + 2.7e-6 * 4225, rel=1e-5)
    time, columns = regulated(temperature=105.0, sheet=1700.0)
    hot = bursts.regulate_figures(time, columns)["divider_ua"]
    time, columns = regulated(temperature=-40.0, sheet=1700.0)
    cold = bursts.regulate_figures(time, columns)["divider_ua"]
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


#----------------------------------------------------------------------
# idle figures
#----------------------------------------------------------------------
def idle_run(pause_current=(5e-6, 5e-6), pause_slope=(-1.65e3, -1.65e3), stop=14e-6):
    """One burst of 0.5 us at 300 uA from 4.48 V to 4.58 V, then a pause to stop."""
    time, columns = [], {name: [] for name in bursts.IDLE}
    middle = (1.5e-6 + stop) / 2
    for index in range(int(round(stop / STEP)) + 1):
        t = index * STEP
        if t < 1e-6:
            out, current, level = 4.48 - pause_slope[0] * (1e-6 - t), pause_current[0], 0.0
        elif t < 1.5e-6:
            out, current, level = 4.48 + 0.1 * (t - 1e-6) / 0.5e-6, 300e-6, VDD
        elif t < middle:
            out, current, level = 4.58 + pause_slope[0] * (t - 1.5e-6), pause_current[0], 0.0
        else:
            out = 4.58 + pause_slope[0] * (middle - 1.5e-6) + pause_slope[1] * (t - middle)
            current, level = pause_current[1], 0.0
        time.append(t)
        columns["out"].append(out)
        columns["pump_on"].append(level)
        columns["vdd"].append(VDD)
        columns["isup"].append(-current)
    return time, columns


def test_idle_known_answer():
    time, columns = idle_run()
    figures = bursts.idle_figures(time, columns)
    # pause from 3.5 us back down to 4.48 V at 1.65 mV/us
    rest = (4.58 - 1.65e3 * 2e-6 - 4.48) / 1.65e3
    charge = 300e-6 * 0.5e-6 + 5e-6 * 2e-6 + 5e-6 * rest
    assert figures["cycle_us"] == pytest.approx(1e6 * (2.5e-6 + rest), rel=2e-3)
    assert figures["supply_ua"] == pytest.approx(1e6 * charge / (2.5e-6 + rest), rel=1e-2)
    assert figures["pause_ua"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("currents", [(5e-6, 6e-6), (6e-6, 5e-6)])
def test_idle_current_that_moves_fails(currents):
    time, columns = idle_run(pause_current=currents)
    with pytest.raises(bursts.MeasureError, match="current not constant"):
        bursts.idle_figures(time, columns)


@pytest.mark.parametrize("slopes", [(-1.65e3, -2.2e3), (-2.2e3, -1.65e3)])
def test_idle_slope_that_moves_fails(slopes):
    time, columns = idle_run(pause_slope=slopes)
    with pytest.raises(bursts.MeasureError, match="slope not constant"):
        bursts.idle_figures(time, columns)


def test_idle_pause_too_short_fails():
    time, columns = idle_run(stop=6e-6)
    with pytest.raises(bursts.MeasureError, match="pause"):
        bursts.idle_figures(time, columns)


#----------------------------------------------------------------------
# bad input must fail
#----------------------------------------------------------------------
GOOD_START = "0 4.54 0 4.54 0 1.55 0 1.55\n5e-09 4.53 5e-09 4.54 5e-09 1.55 5e-09 1.55\n"


def warm_folder(folder, start=GOOD_START):
    (folder / "start.wave").write_text(start)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    warm_folder(tmp_path)
    assert bursts.main(["bursts.py", "regulate"]) == 1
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


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    time, columns = regulated()
    write_wave(tmp_path / "regulate.wave", time, columns, bursts.REGULATE)
    warm_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bursts.main(["bursts.py", "regulate"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["vout_v"]), 4.495, abs_tol=1e-3)
    assert math.isclose(float(printed["ripple_mv"]), 30.0, abs_tol=0.3)
    assert float(printed["start_off_mv"]) == 0.0


#----------------------------------------------------------------------
# warm start
#----------------------------------------------------------------------
@pytest.mark.parametrize("start, problem", [
    ("0 4.54 0 4.54 0 1.52 0 1.55\n", "30.0 mV off"),
    ("0 4.54 0 4.54 0 1.55 0 1.52\n", "30.0 mV off"),
    ("0 4.54 0 4.54 0 1.55\n", "pairs"),
    ("0 4.54 0 abc 0 1.55 0 1.55\n", "not a number"),
    ("0 nan 0 4.54 0 1.55 0 1.55\n", "finite"),
    ("2e-9 4.54 2e-9 4.54 2e-9 1.55 2e-9 1.55\n", "not at t = 0"),
    ("", "pairs"),
])
def test_preset_that_did_not_apply_fails(tmp_path, start, problem):
    (tmp_path / "start.wave").write_text(start)
    with pytest.raises(warmstart.StartError, match=problem):
        warmstart.preset_offset(str(tmp_path / "start.wave"))


def test_preset_offset_known_answer(tmp_path):
    (tmp_path / "start.wave").write_text("0 4.540 0 4.535 0 1.550 0 1.541\n")
    assert warmstart.preset_offset(str(tmp_path / "start.wave")) == pytest.approx(9.0, abs=1e-6)


def test_warm_start_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert warmstart.main(["warmstart.py"]) == 1
    warm_folder(tmp_path)
    assert warmstart.main(["warmstart.py"]) == 0
    assert capsys.readouterr().out.strip() == "start_off_mv = 0"
