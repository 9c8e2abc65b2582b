#----------------------------------------------------------------------
# test_merge_fingers.py  known answers for the finger merge
#----------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def devices(lines):
    return [line.split() for line in lines if merge_fingers.is_mos(line.split())]


def params(tokens):
    return {name: float(value) for name, value in (t.split("=") for t in tokens[6:])}


def test_two_fingers_become_one_with_summed_width_and_junctions():
    lines = [".subckt m a b",
             f"X0 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3 l=0.5",
             f"X1 d g s b {NFET} ad=0.7 pd=4 as=1.2 ps=7 w=3 l=0.5",
             "C0 d s 1e-15",
             ".ends"]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 1)
    (device,) = devices(merged)
    assert device[:6] == ["X0", "d", "g", "s", "b", NFET]
    assert params(device) == {"ad": 1.2, "pd": 7, "as": 2.2, "ps": 13, "w": 6, "l": 0.5}
    assert "C0 d s 1e-15" in merged


def test_mirrored_finger_has_its_junctions_swapped_before_the_sum():
    lines = [".subckt m",
             f"X0 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3 l=0.5",
             f"X1 s g d b {NFET} ad=2.0 pd=9 as=0.1 ps=1 w=3 l=0.5",
             ".ends"]
    merged, _, _ = merge_fingers.merge(lines)
    (device,) = devices(merged)
    got = params(device)
    assert got["ad"] == pytest.approx(0.6) and got["as"] == pytest.approx(3.0)
    assert got["pd"] == pytest.approx(4) and got["ps"] == pytest.approx(15)


@pytest.mark.parametrize("other", [
    f"X1 d g2 s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3 l=0.5",    # other gate
    f"X1 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3 l=1",       # other length
    f"X1 d g s2 b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3 l=0.5",    # other source
    "X1 d g s b sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3 as=1.0 ps=6 w=3 l=0.5",
])
def test_devices_that_differ_stay_apart(other):
    lines = [".subckt m", f"X0 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3 l=0.5", other, ".ends"]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 2)


def test_capacitors_and_mim_units_are_copied_unchanged():
    lines = [".subckt m", "X2 t b sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
             "X3 t b sky130_fd_pr__cap_mim_m3_1 l=30 w=30", "Cw1 t 0 3e-15", ".ends"]
    merged, before, after = merge_fingers.merge(lines)
    assert merged == lines and (before, after) == (0, 0)


@pytest.mark.parametrize("lines", [
    [".subckt m", f"X0 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 l=0.5", ".ends"],     # no w
    [".subckt m", f"X0 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=x l=0.5", ".ends"],  # no number
    [".subckt m", f"X0 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3", "+ l=0.5", ".ends"],
    [f"X0 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3 l=0.5"],                        # no subckt
    [".subckt m", f"X0 d g s b {NFET} ad=0.5 pd=3 as=1.0 ps=6 w=3 l=0.5"],           # no .ends
])
def test_garbled_netlist_fails(lines):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert stop.value.code != 0
