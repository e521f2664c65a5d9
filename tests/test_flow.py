# -----------------------------------------------------------------------------
# test_flow.py  Readers of the ORFS timing, routing and DRC reports
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from bidrom import flow
from bidrom.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def figures(report="flow_report_clean.txt", route="flow_route_clean.json", drc="flow_drc_density.lyrdb"):
    return dict(flow.figures(text(report), text(route), text(drc)))


# Clean run
def test_clean_run_figures():
    found = figures()
    assert found["setup_slack_ns"] == "7.8370"
    assert found["hold_slack_ns"] == "0.1708"
    assert found["budget_ns"] == "10"
    assert found["a_to_q_ns"] == "2.1630"
    assert found["area_um2"] == "943.49"
    assert found["violations"] == "0"


def test_clean_run_corners():
    found = figures()
    assert found["setup_slack_slow_ns"] == "7.8370"
    assert found["setup_slack_fast_ns"] == "9.1212"
    assert found["hold_slack_slow_ns"] == "0.7023"
    assert found["hold_slack_fast_ns"] == "0.1708"


# Slow copy of the view
def test_slow_path_gives_negative_setup_slack():
    found = figures("flow_report_slow_path.txt")
    assert float(found["setup_slack_ns"]) == pytest.approx(-9.2126)
    assert float(found["a_to_q_ns"]) == pytest.approx(19.2126)
    assert found["budget_ns"] == "10"


def test_slow_path_patch_applies(tmp_path):
    if shutil.which("patch") is None:
        pytest.skip("patch is not installed")
    view, _ = flow.slow_copy(tmp_path)
    assert "slow_path" in view.read_text()


# Worst of two corners
@pytest.mark.parametrize("report", ["flow_report_slow_first.txt", "flow_report_fast_first.txt"])
def test_worst_corner_in_either_order(report):
    found = figures(report)
    assert found["setup_slack_ns"] == "3.2100"
    assert found["hold_slack_ns"] == "0.1200"


# Refused reports
@pytest.mark.parametrize("report", ["flow_report_missing_hold.txt", "flow_report_garbled.txt"])
def test_broken_report_fails(report):
    with pytest.raises(FlowError):
        figures(report)


def test_report_cut_short_fails():
    report = text("flow_report_clean.txt")
    with pytest.raises(FlowError, match="end marker"):
        flow.timing(report[: report.index("==== area")])


def test_infinite_slack_fails():
    report = text("flow_report_clean.txt").replace("9.1212", "INF")
    with pytest.raises(FlowError):
        flow.timing(report)


def test_address_path_at_fast_corner_fails():
    report = text("flow_report_clean.txt").replace("Corner: slow", "Corner: fast")
    with pytest.raises(FlowError, match="slow corner"):
        flow.timing(report)


def test_unconstrained_port_fails():
    report = text("flow_report_clean.txt").replace("unconstrained port count 0", "unconstrained port count 2")
    with pytest.raises(FlowError, match="constrained"):
        flow.timing(report)


def test_empty_slack_table_fails():
    report = text("flow_report_clean.txt").replace("vclk                                    0.7023\n", "")
    with pytest.raises(FlowError, match="no path group"):
        flow.timing(report)


# Routing and layout rules
def test_route_and_rule_violations_are_counted():
    found = figures(route="flow_route_errors.json", drc="flow_drc_spacing.lyrdb")
    assert found["route_drc_violations"] == "3"
    assert found["antenna_violations"] == "1"
    assert found["gds_drc_violations"] == "1"
    assert found["violations"] == "5"


def test_density_rules_are_counted_apart():
    assert flow.layout_rules(text("flow_drc_density.lyrdb")) == {"local": 0, "density": 2}


def test_missing_route_metric_fails():
    with pytest.raises(FlowError, match="drc_errors"):
        figures(route="flow_route_missing.json")


def test_unknown_rule_fails():
    drc = text("flow_drc_spacing.lyrdb").replace("<category>'M1.b'</category>", "<category>'M9.z'</category>")
    with pytest.raises(FlowError, match="unknown rule"):
        flow.layout_rules(drc)


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.layout_rules(text("flow_drc_spacing.lyrdb")[:400])
