import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow_reports  # noqa: E402
from flow_reports import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Route violations

def test_clean_route_has_no_violations():
    assert flow_reports.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.json") == 0


def test_route_violations_counted():
    assert flow_reports.route_violations(CASES / "flow_drc_violations.rpt", CASES / "flow_route_violations.json") == 3


def test_report_disagreeing_with_router_count_fails():
    with pytest.raises(FlowError):
        flow_reports.route_violations(CASES / "flow_drc_violations.rpt", CASES / "flow_route_clean.json")


def test_truncated_drc_report_fails():
    with pytest.raises(FlowError):
        flow_reports.drc_report_count(CASES / "flow_drc_truncated.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_reports.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.json")


def test_metrics_without_final_count_fail():
    with pytest.raises(FlowError):
        flow_reports.route_metric_count(CASES / "flow_route_no_count.json")


def test_garbled_metrics_fail():
    with pytest.raises(FlowError):
        flow_reports.route_metric_count(CASES / "flow_drc_violations.rpt")


# Worst slack

def test_positive_slacks():
    setup, hold = flow_reports.worst_slacks(CASES / "flow_timing_met.log")
    assert setup == pytest.approx(0.9640)
    assert hold == pytest.approx(0.4158)


def test_negative_slacks_keep_their_sign():
    setup, hold = flow_reports.worst_slacks(CASES / "flow_timing_violated.log")
    assert setup == pytest.approx(-0.2315)
    assert hold == pytest.approx(-0.0472)


def test_slacks_in_either_order():
    setup, hold = flow_reports.worst_slacks(CASES / "flow_timing_hold_first.log")
    assert setup == pytest.approx(2.9683)
    assert hold == pytest.approx(0.1385)


@pytest.mark.parametrize("name", ["flow_timing_truncated.log", "flow_timing_unconstrained.log",
                                  "flow_timing_garbled.log", "flow_drc_clean.rpt", "absent.log"])
def test_unreadable_slack_fails(name):
    with pytest.raises(FlowError):
        flow_reports.worst_slacks(CASES / name)


# Derate

def test_even_derate():
    assert flow_reports.derate_pct(CASES / "flow_derate_even.sdc") == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["flow_derate_early_short.sdc", "flow_derate_late_short.sdc"])
def test_least_derate_wins(name):
    assert flow_reports.derate_pct(CASES / name) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["flow_derate_late_only.sdc", "flow_timing_met.log", "absent.sdc"])
def test_missing_derate_fails(name):
    with pytest.raises(FlowError):
        flow_reports.derate_pct(CASES / name)
