"""Tests of the flow's report reading"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cdc_flow as flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
TIMING = (CASES / "timing.log").read_text()
POWER = (CASES / "power.log").read_text()
METRICS = (CASES / "route_metrics.json").read_text()

HEADER = "Group                                    Slack\n----------------------------------------------\n"


def slack_report(slow_setup, slow_hold, fast_setup, fast_hold):
    def table(name, value):
        return f"== {name}\n{HEADER}asynchronous {value + 100:.4f}\nclk {value:.4f}\n\n"
    return (table("setup slow", slow_setup) + table("hold slow", slow_hold)
            + table("setup fast", fast_setup) + table("hold fast", fast_hold))


# Slack

def test_report_case_gives_its_worst_slacks():
    slacks = flow.read_slacks(TIMING)
    assert slacks[("setup", "slow")]["clk"] == pytest.approx(496.9643)
    assert slacks[("hold", "fast")]["clk"] == pytest.approx(0.1959)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(496.9643)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.1070)


@pytest.mark.parametrize("slow, fast", [(0.35, 0.12), (0.12, 0.35)])
def test_worst_hold_is_taken_from_either_corner(slow, fast):
    slacks = flow.read_slacks(slack_report(490.0, slow, 495.0, fast))
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.12)


@pytest.mark.parametrize("slow, fast", [(-0.25, 498.0), (498.0, -0.25)])
def test_worst_setup_keeps_its_sign_from_either_corner(slow, fast):
    slacks = flow.read_slacks(slack_report(slow, 0.2, fast, 0.3))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(-0.25)


def test_worst_slack_includes_every_path_group():
    text = slack_report(490.0, 0.5, 495.0, 0.6).replace("asynchronous 100.6000", "asynchronous -0.0300")
    assert flow.worst_slack(flow.read_slacks(text), "hold") == pytest.approx(-0.03)


def test_missing_corner_fails():
    text = TIMING.replace("== hold fast", "== hold typical")
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.read_slacks(text)


def test_garbled_slack_row_fails():
    text = TIMING.replace("clk                                     0.1959", "clk    INF")
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.read_slacks(text)


def test_empty_slack_table_fails():
    text = slack_report(490.0, 0.5, 495.0, 0.6)
    text = text.replace(f"== hold slow\n{HEADER}asynchronous 100.5000\nclk 0.5000\n", f"== hold slow\n{HEADER}")
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_slacks(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks("")


# Design rules

def test_clean_design_rules_give_zero():
    assert flow.read_rule_violations(TIMING) == 0


def test_design_rule_violators_are_counted():
    assert flow.read_rule_violations((CASES / "rules_violated.log").read_text()) == 5


def test_garbled_design_rule_line_fails():
    text = (CASES / "rules_violated.log").read_text().replace("-22 (VIOLATED)", "-22 (violated)")
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.read_rule_violations(text)


def test_missing_design_rule_report_fails():
    with pytest.raises(flow.FlowError, match="rules"):
        flow.read_rule_violations(slack_report(490.0, 0.5, 495.0, 0.6))


# Power, area and cells

def test_power_at_typical():
    total, leakage = flow.read_power(POWER)
    assert total == pytest.approx(0.51352e-6)
    assert leakage == pytest.approx(8.5359e-9)


def test_power_with_columns_that_do_not_add_up_fails():
    text = POWER.replace("Total                2.4862e-07", "Total                4.4862e-07")
    with pytest.raises(flow.FlowError, match="add up"):
        flow.read_power(text)


def test_power_without_total_fails():
    text = POWER.replace("Total                2.4862e-07", "Sum                  2.4862e-07")
    with pytest.raises(flow.FlowError, match="Total"):
        flow.read_power(text)


def test_activity_covers_every_pin():
    assert flow.read_activity(POWER) == 7165


def test_activity_allows_antenna_diodes():
    text = POWER.replace("unannotated     0", "unannotated     2\nUnannotated pins:\n ANTENNA_1/DIODE\n ANTENNA_7/DIODE")
    assert flow.read_activity(text) == 7165


def test_activity_with_unannotated_logic_fails():
    text = POWER.replace("unannotated     0", "unannotated     2\nUnannotated pins:\n ANTENNA_1/DIODE\n _2547_/B")
    with pytest.raises(flow.FlowError, match="1 pins .* _2547_/B"):
        flow.read_activity(text)


def test_activity_count_without_its_list_fails():
    with pytest.raises(flow.FlowError, match="does not list"):
        flow.read_activity(POWER.replace("unannotated     0", "unannotated    12"))


def test_activity_without_vcd_pins_fails():
    with pytest.raises(flow.FlowError, match="no pin"):
        flow.read_activity(POWER.replace("vcd          7165", "vcd             0"))


def test_missing_activity_report_fails():
    with pytest.raises(flow.FlowError, match="activity"):
        flow.read_activity(POWER.replace("== activity", "== annotation"))


def test_area_and_cells():
    assert flow.read_area(TIMING) == (pytest.approx(17626.0), pytest.approx(35.0))
    assert flow.read_cells(TIMING) == 7364 - 5068 - 672


def test_missing_area_fails():
    with pytest.raises(flow.FlowError, match="area"):
        flow.read_area(TIMING.replace("Design area", "Design size"))


def test_missing_cell_section_fails():
    with pytest.raises(flow.FlowError, match="cells"):
        flow.read_cells(TIMING.replace("== cells", "== usage"))


# Routing

DRC_ONE = (CASES / "route_drc_one.rpt").read_text()


def test_clean_route_gives_zero():
    assert flow.read_route_violations(METRICS, "") == 0


def test_route_violations_are_counted():
    metrics = METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 1')
    assert flow.read_route_violations(metrics, DRC_ONE) == 1
    metrics = METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2')
    assert flow.read_route_violations(metrics, DRC_ONE + DRC_ONE) == 2


def test_route_count_against_report_mismatch_fails():
    with pytest.raises(flow.FlowError, match="lists 1"):
        flow.read_route_violations(METRICS, DRC_ONE)


def test_route_metrics_without_count_fails():
    metrics = METRICS.replace('"detailedroute__route__drc_errors":', '"detailedroute__route__drc_total":')
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.read_route_violations(metrics, "")


def test_garbled_route_metrics_fail():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.read_route_violations(METRICS[: len(METRICS) // 2], "")


def test_negative_route_count_fails():
    metrics = METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1')
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.read_route_violations(metrics, "")


# Running

def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run(tmp_path / "work")


def test_failed_stage_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: flow.subprocess.CompletedProcess(args, 2))
    with pytest.raises(flow.FlowError, match="make route failed with exit code 2"):
        flow.make(tmp_path, "route", log=tmp_path / "make.log")


def test_failure_exits_non_zero(monkeypatch, capsys):
    def fail(work):
        raise flow.FlowError("detailed routing stopped")
    monkeypatch.setattr(flow, "run", fail)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code == 1
    assert "detailed routing stopped" in capsys.readouterr().err
