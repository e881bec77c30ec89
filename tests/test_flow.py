import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# SLACK

def test_slacks_of_a_routed_run():
    slacks = flow.read_slacks(case("flow_timing.rpt"))
    assert slacks == {"slow": {"setup": 0.1056, "hold": 0.3100}, "fast": {"setup": 0.6325, "hold": 0.0996}}


def test_worst_picks_the_first_corner_for_setup_and_the_second_for_hold():
    worst = flow.worst_slacks(flow.read_slacks(case("flow_timing.rpt")))
    assert worst == {"setup": 0.1056, "hold": 0.0996}


def test_worst_keeps_negative_slack_in_the_other_order():
    worst = flow.worst_slacks(flow.read_slacks(case("flow_timing_swapped.rpt")))
    assert worst == {"setup": -0.0400, "hold": -0.0150}


def test_missing_corner_check_fails():
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.read_slacks(case("flow_timing_no_fast_hold.rpt"))


def test_report_without_end_fails():
    with pytest.raises(flow.FlowError, match="incomplete"):
        flow.read_slacks(case("flow_timing_no_end.rpt"))


def test_garbled_slack_line_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.read_slacks(case("flow_timing_garbled.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.read_slacks(case("flow_timing_unconstrained.rpt"))


def test_missing_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks(case("flow_timing_absent.rpt"))


# ROUTE VIOLATIONS

def test_violations_listed_by_the_router():
    assert flow.route_violations(case("route_drc_three.rpt"), case("route_three.log")) == 3


def test_clean_route_reads_zero():
    assert flow.route_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_empty_report_against_a_log_with_violations_fails():
    with pytest.raises(flow.FlowError, match="0 violations listed"):
        flow.route_violations(case("route_drc_clean.rpt"), case("route_three.log"))


def test_router_that_did_not_finish_fails():
    with pytest.raises(flow.FlowError, match="did not report its end"):
        flow.route_violations(case("route_drc_clean.rpt"), case("route_unfinished.log"))


def test_garbled_router_report_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.route_violations(case("route_drc_garbled.rpt"), case("route_three.log"))


def test_missing_router_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc_absent.rpt"), case("route_clean.log"))


# FLOW

def test_missing_flow_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
