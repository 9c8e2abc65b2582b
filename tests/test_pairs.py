#----------------------------------------------------------------------
# test_pairs.py  known answers for the module pair balance
#----------------------------------------------------------------------
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import pairs  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
STEP = 5e-9
PERIOD = pairs.PERIOD
PULSE = 60e-9
TRANSFER = 2e-12


def run(stop=5e-6, weak=(), weak_until=0.0, weak_share=0.85, sign=1.0, load=80e-6):
    """Four modules, each pushing TRANSFER twice a period as a 60 ns pulse.

    Module k transfers at k/4 and k/4 + 1/2 of the period. The modules in
    weak deliver weak_share of that charge until weak_until.
    """
    count = int(round(stop / STEP)) + 1
    time = [k * STEP for k in range(count)]
    half, quarter, width = (int(round(share / STEP)) for share in (PERIOD / 2, PERIOD / 4, PULSE))
    currents = []
    for module in range(pairs.MODULES):
        current = []
        for step, t in enumerate(time):
            phase = (step - module * quarter) % half
            level = sign * TRANSFER / PULSE if phase < width else 0.0
            if module in weak and t < weak_until:
                level *= weak_share
            current.append(level)
        currents.append(current)
    columns = {"out": [4.4] * count, "load": [load] * count}
    columns.update({f"sense{k}": currents[k] for k in range(pairs.MODULES)})
    return time, currents, columns


def write(path, time, columns):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {columns[name][index]:.9e}" for name in pairs.FORCED) + "\n")


#----------------------------------------------------------------------
# known answers
#----------------------------------------------------------------------
def test_period_charge_is_two_transfers():
    time, currents, _ = run()
    charges = pairs.module_charges(time, currents, 1e-6, 1.5e-6)
    assert charges == pytest.approx([2 * TRANSFER] * 4, rel=1e-6)


def test_balanced_run_opens_at_the_earliest_period():
    time, currents, _ = run()
    result = pairs.balance(time, currents, 1e-6, 4)
    assert result["start"] == pytest.approx(1e-6)
    assert result["stop"] == pytest.approx(5e-6)
    assert result["periods"] == 8
    assert result["spread"] == pytest.approx(0.0, abs=1e-9)
    assert result["pair_first"] == pytest.approx(2 * 8 * 2 * TRANSFER, rel=1e-6)


@pytest.mark.parametrize("weak, pairing", [((1, 3), "02_13"), ((2, 3), "01_23"), ((1, 2), "03_12")])
def test_weak_pair_moves_the_window(weak, pairing):
    time, currents, _ = run(weak=weak, weak_until=2.2e-6)
    result = pairs.balance(time, currents, 1e-6, 4)
    assert result["start"] == pytest.approx(2.5e-6)
    assert result["spread"] == pytest.approx(0.0, abs=1e-9)
    assert result["before_spread"] == pytest.approx(0.15 / (1.85 / 2), rel=1e-3)

    charges = pairs.module_charges(time, currents, 1e-6, 1.5e-6)
    worst = pairs.worst_pairing(charges)
    assert worst["pairing"] == pairing
    assert worst["spread"] == pytest.approx(0.15 / (1.85 / 2), rel=1e-3)


def test_worst_pair_in_either_order():
    weak_first = pairs.worst_pairing([1.0, 2.0, 1.0, 2.0])
    weak_second = pairs.worst_pairing([2.0, 1.0, 2.0, 1.0])
    assert weak_first["pairing"] == weak_second["pairing"] == "02_13"
    assert weak_first["spread"] == weak_second["spread"] == pytest.approx(2 / 3)
    assert weak_first["first"] == pytest.approx(2.0)
    assert weak_second["first"] == pytest.approx(4.0)


def test_spread_at_the_limit():
    # 1.05 against 1.0 is a spread of 0.05/1.025, just inside 5%
    assert pairs.spread(1.05, 1.0) < pairs.LIMIT
    assert pairs.spread(1.0, 1.06) > pairs.LIMIT


def test_factor_of_two_is_caught():
    time, currents, _ = run(weak=(1, 3), weak_until=10e-6, weak_share=0.5)
    with pytest.raises(pairs.PairError, match="never agree"):
        pairs.balance(time, currents, 1e-6, 4)


def test_late_agreement_fails():
    time, currents, _ = run(weak=(0, 1), weak_until=3.8e-6)
    with pytest.raises(pairs.PairError, match="only from 4.00 us"):
        pairs.balance(time, currents, 1e-6, 4)


def test_swapped_sign_fails():
    time, currents, _ = run(sign=-1.0)
    with pytest.raises(pairs.PairError, match="no charge"):
        pairs.balance(time, currents, 1e-6, 4)


def test_short_run_fails():
    time, currents, _ = run(stop=2.4e-6)
    with pytest.raises(pairs.PairError, match="fewer than 4"):
        pairs.balance(time, currents, 1e-6, 4)


def test_forced_load_over_the_window():
    time, _, columns = run(weak=(1, 3), weak_until=1.7e-6, load=75e-6)
    columns["load"] = [75e-6 if t >= 2e-6 else 10e-6 for t in time]
    values = pairs.forced_figures(time, columns)
    assert values["window_from_us"] == pytest.approx(2.0)
    assert values["load_ua"] == pytest.approx(75.0, rel=1e-6)
    assert values["window_periods"] == 6


#----------------------------------------------------------------------
# input
#----------------------------------------------------------------------
def test_forced_main(tmp_path, monkeypatch, capsys):
    time, _, columns = run()
    write(tmp_path / "pairs.wave", time, columns)
    with open(tmp_path / "start.wave", "w") as handle:
        handle.write("0 4.4 0 4.4\n1e-9 4.4 1e-9 4.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pairs.main(["pairs.py", "forced"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["load_ua"]) == pytest.approx(80.0)
    assert float(printed["window_from_us"]) == pytest.approx(1.0)


@pytest.mark.parametrize("text, problem", [
    ("", "too few points"),
    ("0 1 0 2\n", "fields"),
    ("0 x " * 6 + "\n", "not a number"),
    ("0 nan " * 6 + "\n" + "1 0 " * 6 + "\n" + "2 0 " * 6 + "\n", "not a finite"),
    ("0 0 " * 6 + "\n" + "0 0 " * 6 + "\n" + "1 0 " * 6 + "\n", "does not increase"),
])
def test_garbled_wave_fails(tmp_path, text, problem):
    (tmp_path / "pairs.wave").write_text(text)
    with pytest.raises(pairs.PairError, match=problem):
        pairs.read_wave(str(tmp_path / "pairs.wave"), pairs.FORCED)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pairs.main(["pairs.py", "forced"]) == 1
    time, _, columns = run()
    write(tmp_path / "pairs.wave", time, columns)
    assert pairs.main(["pairs.py", "forced"]) == 1
    assert pairs.main(["pairs.py"]) == 2


#----------------------------------------------------------------------
# sensed copy of the core
#----------------------------------------------------------------------
def circuit_lines(path):
    with open(path) as handle:
        return [line.rstrip() for line in handle if line.strip() and not line.startswith("*")]


def test_sensed_core_is_the_core_with_sense_sources():
    core = circuit_lines(os.path.join(ROOT, "ip", "boost_core.spice"))
    sensed = circuit_lines(os.path.join(ROOT, "benches", "sensed_core.inc"))
    sources = [line for line in sensed if line.startswith("vsense")]
    assert sources == [f"vsense{k} out{k} out 0" for k in range(pairs.MODULES)]
    restored = [re.sub(r"^(xpm(\d) vdd vss ck\d) out\d ", r"\1 out ", line) for line in sensed
                if not line.startswith("vsense")]
    assert restored == core
