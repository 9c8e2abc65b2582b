#----------------------------------------------------------------------
# test_rst_pin.py  known answers for the rst_n power-up figures
#----------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import rst_pin  # noqa: E402
from bursts import MeasureError, xhigh_tc_factor  # noqa: E402

VDD = 1.5
STEP = 10e-9
RAMP = 1e-6
DRIVE = 4e-6
RELEASE = 10e-6
STOP = 60e-6

# threshold table: 0.45 of the supply, as the kit buffer roughly has
TABLE = ([0.05 + 0.05 * k for k in range(34)], [0.45 * (0.05 + 0.05 * k) for k in range(34)])


def supply(t):
    return VDD * min(1.0, t / RAMP)


def pin_run(open_share=0.2, leak=0.2, held_end=0.1, rider=0.58, takes_hold=0.7, current=30e-9,
            temperature=25.0, sheet=2000.0, excursion=None):
    """An rst_pin run: the open pin at open_share of vdd settling to leak, its buffer
    output riding at rider of vdd until vdd reaches takes_hold, and the held pin driven
    high from DRIVE to RELEASE, then falling linearly to held_end by the end."""
    count = int(round(STOP / STEP)) + 1
    time = [k * STEP for k in range(count)]
    columns = {name: [] for name in rst_pin.PIN}
    for t in time:
        vdd = supply(t)
        pin = open_share * vdd if t < 2 * RAMP else leak
        out = rider * vdd if vdd < takes_hold and t < RAMP else 0.0
        if excursion and excursion[0] <= t < excursion[1]:
            out = VDD
        if t < DRIVE:
            held, drive = open_share * vdd, 0.0
        elif t < RELEASE:
            held, drive = VDD, current
        else:
            held, drive = VDD + (held_end - VDD) * (t - RELEASE) / (STOP - RELEASE), 0.0
        row = {"vdd": vdd, "open": pin, "open_out": out, "held": held, "held_out": 0.0,
               "idrive": drive, "temperature": temperature, "sheet": sheet,
               "tramp": RAMP, "tdrive": DRIVE, "trelease": RELEASE}
        for name in rst_pin.PIN:
            columns[name].append(row[name])
    return time, columns


def startup_run(force=0.0, stop_after=0.0, never=False, en_from=0.0, glitch=None):
    """A start-up: out rises from 1 us to its 4.5 V setting at 5 us, pump_on falls at 5.2 us."""
    end = 5.2e-6 + stop_after
    count = int(round(end / STEP)) + 1
    time = [k * STEP for k in range(count)]
    columns = {name: [] for name in rst_pin.STARTUP}
    for t in time:
        vdd = supply(t)
        out = 4.6 * max(0.0, t - 1e-6) / 4.1e-6
        pumping = t < 5.2e-6 or never
        en = vdd if vdd >= en_from else 0.0
        bleed = vdd if glitch and glitch[0] <= t < glitch[1] else 0.0
        row = {"vdd": vdd, "rst_n": 0.2 * vdd, "rst_out": 0.0, "force": force * vdd,
               "en0": en, "en1": en, "en2": en, "en3": en, "monen": 0.0, "bleed": bleed,
               "out": out, "reach": 4.455, "pump_on": vdd if pumping else 0.0,
               "threshold": 0.45 * vdd, "tramp": RAMP}
        for name in rst_pin.STARTUP:
            columns[name].append(row[name])
    return time, columns


def write_wave(path, time, columns, names):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {columns[name][index]:.9e}" for name in names) + "\n")


#----------------------------------------------------------------------
# threshold
#----------------------------------------------------------------------
def test_threshold_interpolates_and_stops_at_the_table():
    table = ([0.5, 1.0, 1.5], [0.2, 0.45, 0.6])
    assert rst_pin.threshold_at(table, 0.75) == pytest.approx(0.325, abs=1e-12)
    assert rst_pin.threshold_at(table, 1.5) == pytest.approx(0.6, abs=1e-12)
    assert rst_pin.threshold_at(table, 0.4) is None
    with pytest.raises(MeasureError):
        rst_pin.threshold_at(table, 1.6)


def test_threshold_file_missing_garbled_or_outside_its_supply(tmp_path):
    with pytest.raises(MeasureError):
        rst_pin.read_threshold(str(tmp_path / "none.wave"))
    path = tmp_path / "threshold.wave"
    path.write_text("0.5 0.2\n1.0 0.45\n1.5 nan\n")
    with pytest.raises(MeasureError):
        rst_pin.read_threshold(str(path))
    path.write_text("0.5 0.2\n1.0 1.2\n1.5 0.6\n")
    with pytest.raises(MeasureError):
        rst_pin.read_threshold(str(path))


def test_tracked_threshold_outside_its_supply_fails():
    assert rst_pin.tracked_thresholds([0.01, 1.0], [0.005, 0.45]) == [None, 0.45]
    with pytest.raises(MeasureError):
        rst_pin.tracked_thresholds([1.0], [1.2])


#----------------------------------------------------------------------
# levels
#----------------------------------------------------------------------
def test_pin_share_takes_the_largest_in_either_order():
    time = [0.0, 1.0, 2.0]
    thresholds = [None, 0.5, 0.5]
    assert rst_pin.pin_share(time, [9.0, 0.1, 0.3], thresholds) == pytest.approx(0.6)
    assert rst_pin.pin_share(time, [9.0, 0.3, 0.1], thresholds) == pytest.approx(0.6)


def test_output_is_judged_once_the_buffer_drives_it():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    thresholds = [0.5] * 5
    # riding at its split until t = 2, then driven low, then a glitch at t = 4
    out = [0.3, 0.3, 0.01, 0.0, 0.2]
    assert rst_pin.driven_low(time, out, thresholds, 3.0) == 2.0
    assert rst_pin.output_share(time, out, thresholds, 3.0) == pytest.approx(0.4)
    # never driven: judged from the end of the ramp
    assert rst_pin.output_share(time, [0.3, 0.3, 0.3, 0.6, 0.1], thresholds, 3.0) == pytest.approx(1.2)


def test_steady_level_refuses_a_level_still_rising_below_scale():
    time = [k * 1e-6 for k in range(11)]
    assert rst_pin.steady_level(time, [0.2] * 11, 0.7) == pytest.approx(0.2)
    rising = [0.05 * k for k in range(11)]
    with pytest.raises(MeasureError):
        rst_pin.steady_level(time, rising, 0.7)
    assert rst_pin.steady_level(time, [0.1 * k for k in range(11)], 0.7) == pytest.approx(1.0)


#----------------------------------------------------------------------
# rst_pin figures
#----------------------------------------------------------------------
def test_pin_figures_known_answers():
    time, columns = pin_run()
    figures = rst_pin.pin_figures(time, columns, TABLE)
    threshold = 0.45 * VDD
    assert figures["ramp_level_pct"] == pytest.approx(100 * 0.2 / 0.45, rel=1e-3)
    assert figures["leak_level_pct"] == pytest.approx(100 * 0.2 / threshold, rel=1e-6)
    assert figures["release_level_pct"] == pytest.approx(100 * 0.1 / threshold, rel=1e-6)
    assert figures["pulldown_na"] == pytest.approx(30.0, rel=1e-6)
    assert figures["drive_vdd_v"] == pytest.approx(0.7, abs=0.02)
    assert figures["release_us"] == pytest.approx(50 * (VDD - threshold) / (VDD - 0.1), rel=1e-3)


def test_pin_figures_put_the_resistor_tc_back_where_it_hurts():
    cold = xhigh_tc_factor(-40.0, 2300.0)
    hot = xhigh_tc_factor(105.0, 1700.0)
    assert cold > 1.1 and hot < 0.9
    time, columns = pin_run(temperature=-40.0, sheet=2300.0)
    figures = rst_pin.pin_figures(time, columns, TABLE)
    assert figures["pulldown_na"] == pytest.approx(30.0, rel=1e-6)
    assert figures["leak_level_pct"] == pytest.approx(100 * 0.2 * cold / (0.45 * VDD), rel=1e-6)
    time, columns = pin_run(temperature=105.0, sheet=1700.0)
    figures = rst_pin.pin_figures(time, columns, TABLE)
    assert figures["pulldown_na"] == pytest.approx(30.0 / hot, rel=1e-6)
    assert figures["leak_level_pct"] == pytest.approx(100 * 0.2 / (0.45 * VDD), rel=1e-6)


def test_a_pin_left_high_fails_its_release_level():
    time, columns = pin_run(held_end=VDD, current=1e-12)
    figures = rst_pin.pin_figures(time, columns, TABLE)
    assert figures["release_level_pct"] > 200
    assert "release_us" not in figures


def test_a_glitch_after_the_buffer_takes_hold_counts():
    time, columns = pin_run(excursion=(1.5e-6, 1.6e-6))
    assert rst_pin.pin_figures(time, columns, TABLE)["ramp_level_pct"] == pytest.approx(100 / 0.45, rel=1e-3)


def test_pin_figures_refuse_a_reversed_drive_current():
    time, columns = pin_run(current=-30e-9)
    with pytest.raises(MeasureError):
        rst_pin.pin_figures(time, columns, TABLE)


#----------------------------------------------------------------------
# startup figures
#----------------------------------------------------------------------
def test_startup_figures_in_normal_mode():
    time, columns = startup_run()
    figures = rst_pin.startup_figures(time, columns)
    assert figures["rst_level_pct"] == pytest.approx(100 * 0.2 / 0.45, rel=1e-6)
    assert figures["mode_faults"] == 0
    assert figures["stop_us"] == pytest.approx(5.2, abs=0.02)


def test_startup_counts_force_left_high():
    time, columns = startup_run(force=1.0)
    assert rst_pin.startup_figures(time, columns)["mode_faults"] == 1


def test_startup_waits_for_the_buffers_within_the_ramp():
    time, columns = startup_run(en_from=0.8)
    figures = rst_pin.startup_figures(time, columns)
    assert figures["mode_faults"] == 0
    assert figures["normal_vdd_v"] == pytest.approx(0.8, abs=0.02)
    # en still low after the ramp: four outputs out of normal mode
    time, columns = startup_run(en_from=VDD + 1)
    assert rst_pin.startup_figures(time, columns)["mode_faults"] == 4


def test_startup_counts_a_glitch_after_the_ramp():
    time, columns = startup_run(glitch=(3e-6, 3.1e-6))
    figures = rst_pin.startup_figures(time, columns)
    assert figures["mode_faults"] == 1
    assert figures["normal_vdd_v"] == pytest.approx(VDD)


def test_startup_must_end_on_the_loops_first_stop():
    time, columns = startup_run(stop_after=1e-6)
    with pytest.raises(MeasureError):
        rst_pin.startup_figures(time, columns)
    time, columns = startup_run(never=True)
    with pytest.raises(MeasureError):
        rst_pin.startup_figures(time, columns)


#----------------------------------------------------------------------
# command line
#----------------------------------------------------------------------
def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rst_pin.main(["rst_pin.py", "pin"]) == 1
    (tmp_path / "threshold.wave").write_text(
        "".join(f"{s:.4f} {v:.4f}\n" for s, v in zip(*TABLE)))
    time, columns = pin_run()
    write_wave(tmp_path / "rst_pin.wave", time, columns, rst_pin.PIN)
    assert rst_pin.main(["rst_pin.py", "pin"]) == 0
    assert "pulldown_na = 30" in capsys.readouterr().out
    assert rst_pin.main(["rst_pin.py"]) == 2
