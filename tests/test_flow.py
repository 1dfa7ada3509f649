"""Tests of the flow bench's report parsing, on short samples written for them."""
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases"


def test_report_known_answer():
    figures = flow.report_figures((CASES / "flow_report.txt").read_text())
    assert figures["period_ns"] == pytest.approx(4.0)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.2505)
    assert figures["setup_slack_ns"] == pytest.approx(-0.2505)
    assert figures["hold_slack_ns"] == pytest.approx(0.0125)
    assert figures["power_fast_mw"] == pytest.approx(6.241)
    assert figures["power_mw"] == pytest.approx(5.241)


def test_report_missing_section_fails():
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.report_figures((CASES / "flow_report_missing.txt").read_text())


def test_report_unparsed_slack_fails():
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.report_figures((CASES / "flow_report_unparsed.txt").read_text())


def test_derate_weakest_side():
    lines = ["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"]
    assert flow.derate_pct(lines) == pytest.approx(3.0)


def test_derate_unparsed_line_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.derate_pct(["set_timing_derate -early 0.9500", "set_timing_derate -late [expr 1.05]"])


def test_derate_one_side_fails():
    with pytest.raises(flow.FlowError, match="both"):
        flow.derate_pct(["set_timing_derate -late 1.0500"])


def test_route_last_pass_and_last_antenna_check():
    figures = flow.route_figures((CASES / "flow_route.log").read_text())
    assert figures == {"router_violations": 3, "antenna_violations": 2, "route_violations": 5}


def test_route_without_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_figures((CASES / "flow_route_no_antenna.log").read_text())


def test_route_without_router_count_fails():
    with pytest.raises(flow.FlowError, match="detailed router"):
        flow.route_figures("[INFO ANT-0002] Found 0 net violations.\n")


# power in lock

def test_lock_power_known_answer():
    figures = flow.lock_power_figures((CASES / "flow_lock_power.txt").read_text())
    assert figures["power_lock_mw"] == pytest.approx(1.017182)
    assert figures["activity_pins"] == 39983
    assert figures["activity_annotated"] == 40033


def test_lock_power_wrong_scope_fails():
    # a VCD scope that misses the block annotates the ports alone
    text = (CASES / "flow_lock_power.txt").read_text().replace("Annotated 40033", "Annotated 50")
    with pytest.raises(flow.FlowError, match="50 of 39983"):
        flow.lock_power_figures(text)


def test_lock_power_missing_section_fails():
    text = (CASES / "flow_lock_power.txt").read_text().replace("== power lock\n", "")
    with pytest.raises(flow.FlowError, match="power lock"):
        flow.lock_power_figures(text)
