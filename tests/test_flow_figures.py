#----------------------------------------------------------------------
# test_flow_figures.py  known answers for the flow bench's figures
#----------------------------------------------------------------------
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402

ROUTE_CLEAN = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
}


def write_timing(folder, slacks):
    lines = ["OpenROAD banner and report_checks text", "worst slack max 1.0"]
    lines += [f"corner {corner} {check} {value}" for (corner, check), value in slacks.items()]
    path = folder / "ctrl.timing.rpt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def write_route(folder, metrics):
    path = folder / "ctrl.route.json"
    path.write_text(json.dumps(metrics))
    return str(path)


def slacks(slow_setup, fast_setup, slow_hold, fast_hold):
    return {
        ("slow", "setup_slack_ns"): slow_setup,
        ("fast", "setup_slack_ns"): fast_setup,
        ("slow", "hold_slack_ns"): slow_hold,
        ("fast", "hold_slack_ns"): fast_hold,
    }


#----------------------------------------------------------------------
# known answers
#----------------------------------------------------------------------
def test_worst_setup_and_hold(tmp_path):
    path = write_timing(tmp_path, slacks(42.5, 85.0, 0.62, 0.31))
    read = flow_figures.read_slacks(path)
    assert flow_figures.worst(read, "setup_slack_ns") == pytest.approx(42.5)
    assert flow_figures.worst(read, "hold_slack_ns") == pytest.approx(0.31)


def test_worst_in_either_corner(tmp_path):
    path = write_timing(tmp_path, slacks(85.0, 42.5, 0.31, 0.62))
    read = flow_figures.read_slacks(path)
    assert flow_figures.worst(read, "setup_slack_ns") == pytest.approx(42.5)
    assert flow_figures.worst(read, "hold_slack_ns") == pytest.approx(0.31)


def test_negative_slack_keeps_its_sign(tmp_path):
    path = write_timing(tmp_path, slacks(-1.25, 3.0, 0.2, -0.05))
    read = flow_figures.read_slacks(path)
    assert flow_figures.worst(read, "setup_slack_ns") == pytest.approx(-1.25)
    assert flow_figures.worst(read, "hold_slack_ns") == pytest.approx(-0.05)


def test_route_violations_add_up(tmp_path):
    path = write_route(tmp_path, {"detailedroute__route__drc_errors": 3,
                                  "detailedroute__antenna__violating__nets": 1})
    assert flow_figures.read_violations(path) == 4


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_timing(tmp_path, slacks(42.5, 85.0, 0.62, 0.31))
    write_route(tmp_path, ROUTE_CLEAN)
    monkeypatch.setattr(flow_figures, "SOURCES", ())
    assert flow_figures.main(["flow_figures.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 42.5000" in printed
    assert "hold_slack_ns = 0.3100" in printed
    assert "route_violations = 0" in printed


#----------------------------------------------------------------------
# reports that must fail
#----------------------------------------------------------------------
def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.read_slacks(str(tmp_path / "ctrl.timing.rpt"))
    with pytest.raises(flow_figures.FlowError):
        flow_figures.read_violations(str(tmp_path / "ctrl.route.json"))


def test_missing_corner_fails(tmp_path):
    partial = slacks(42.5, 85.0, 0.62, 0.31)
    del partial[("fast", "hold_slack_ns")]
    with pytest.raises(flow_figures.FlowError):
        flow_figures.read_slacks(write_timing(tmp_path, partial))


@pytest.mark.parametrize("text", ["corner slow setup_slack_ns abc",
                                  "corner slow setup_slack_ns",
                                  "corner typical setup_slack_ns 1.0",
                                  "corner slow setup_slack_ns 1e+30",
                                  "corner slow setup_slack_ns 42.5"])
def test_garbled_timing_fails(tmp_path, text):
    path = write_timing(tmp_path, slacks(42.5, 85.0, 0.62, 0.31))
    with open(path, "a") as handle:
        handle.write(text + "\n")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.read_slacks(path)


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": 0},
                                     {"detailedroute__route__drc_errors": "0",
                                      "detailedroute__antenna__violating__nets": 0}])
def test_incomplete_route_metrics_fail(tmp_path, metrics):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.read_violations(write_route(tmp_path, metrics))


def test_garbled_route_metrics_fail(tmp_path):
    path = tmp_path / "ctrl.route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow_figures.FlowError):
        flow_figures.read_violations(str(path))


def test_stale_reports_fail(tmp_path):
    report = write_route(tmp_path, ROUTE_CLEAN)
    source = tmp_path / "ctrl.sv"
    source.write_text("module ctrl; endmodule\n")
    os.utime(report, (1000.0, 1000.0))
    with pytest.raises(flow_figures.FlowError):
        flow_figures.check_fresh([report], [str(source)])
    with pytest.raises(flow_figures.FlowError):
        flow_figures.check_fresh([report], [str(tmp_path / "gone.sv")])
