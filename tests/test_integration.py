# -----------------------------------------------------------------------------
# test_integration.py  Reader of the macro integration run's reports
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from bidrom import integration
from bidrom.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def summary(report="integration_clean.log", route="integration_clean_route.json",
            drc="integration_clean_drc.rpt", layout="integration_clean.lyrdb"):
    rows, failures = integration.summary(text(report), text(route), text(drc), text(layout))
    return dict(rows), failures


# Clean run
def test_clean_run_counts():
    rows, failures = summary()
    assert failures == []
    assert rows["route_drc_violations"] == "0"
    assert rows["gds_drc_violations"] == "0"
    assert rows["chip_density_violations"] == "15"
    assert rows["antenna_violating_nets_route"] == "0"
    assert rows["antenna_violating_nets_final"] == "0"
    assert rows["pins_reached"] == "21 of 21"


def test_clean_run_pins_and_power():
    rows, _ = summary()
    assert rows["pin_a0"] == "Metal3 pin, reached on Metal3, abutting the pin's edge"
    assert rows["pin_q15"] == "Metal2 pin, reached on Metal2"
    assert rows["power_vdd"] == "net VDD, 3 of 3 straps with vias (6 vias), grid connected"
    assert rows["power_vss"] == "net VSS, 4 of 4 straps with vias (8 vias), grid connected"


def test_clean_run_timing():
    rows, _ = summary()
    assert rows["worst_setup_slack_through_macro_ns"] == "8.8791"
    assert rows["setup_slack_slow_ns"].startswith("8.8791 (en_reg")
    assert rows["hold_slack_fast_ns"].startswith("3.9308 ")
    assert "through u_rom/a1 and u_rom/q15" in rows["address_setup_slack_slow_ns"]
    assert rows["macro_liberty_slow"].endswith("bidrom_ss.lib")


# Run with violations
def test_violations_are_failures():
    rows, failures = summary("integration_violations.log", "integration_violations_route.json",
                             "integration_violations_drc.rpt", "flow_drc_spacing.lyrdb")
    assert rows["route_drc_violations"] == "7"
    assert rows["antenna_violating_nets_final"] == "2"
    assert rows["pins_reached"] == "20 of 21"
    assert rows["pin_a2"] == "Metal3 pin, not reached"
    assert rows["worst_setup_slack_through_macro_ns"] == "-3.1209"
    assert rows["gds_drc_violations"] == "1"
    assert len(failures) == 6
    assert "7 routing DRC violations on Metal2, Metal3" in failures
    assert "pin a2 is not reached" in failures
    assert "power pin vss: 3 of 4 straps carry a via" in failures


def test_drc_report_entries():
    violations = integration.drc_report(text("integration_violations_drc.rpt"))
    assert [violation["type"] for violation in violations].count("Metal Spacing") == 5
    assert integration.drc_report("") == []


# Refused reports
def test_missing_section_fails():
    with pytest.raises(FlowError, match="antennas"):
        summary("integration_missing.log")


def test_garbled_number_fails():
    with pytest.raises(FlowError, match="not a number"):
        summary("integration_garbled.log")


def test_report_cut_short_fails():
    report = text("integration_clean.log")
    with pytest.raises(FlowError, match="end marker"):
        integration.summary(report[: report.index("==== macro hold fast")],
                            text("integration_clean_route.json"), "",
                            text("integration_clean.lyrdb"))


def test_drc_report_against_metrics():
    with pytest.raises(FlowError, match="holds 7 violations"):
        summary(drc="integration_violations_drc.rpt")


def test_garbled_drc_report_fails():
    broken = text("integration_violations_drc.rpt").replace("bbox = (102.1600,", "bbox = (102.16x0,")
    with pytest.raises(FlowError, match="DRC report"):
        integration.drc_report(broken)


def test_missing_metric_fails():
    with pytest.raises(FlowError, match="drc_errors is missing"):
        integration.route_metrics('{"detailedroute__antenna__violating__nets": 0}')


def test_missing_pin_fails():
    report = text("integration_clean.log").replace("pin q7 ", "pin q77 ")
    with pytest.raises(FlowError, match="signal pins"):
        integration.summary(report, text("integration_clean_route.json"), "", text("integration_clean.lyrdb"))


def test_address_path_through_enable_fails():
    report = text("integration_clean.log")
    start = report.index("==== macro address setup slow")
    report = report[:start] + report[start:].replace("u_rom/a1 (bidrom)", "u_rom/en (bidrom)")
    with pytest.raises(FlowError, match="not an address pin"):
        integration.summary(report, text("integration_clean_route.json"), "", text("integration_clean.lyrdb"))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        integration.inputs(tmp_path)
