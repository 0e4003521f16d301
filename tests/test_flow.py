import pathlib

import pytest

from measure.flow import (antenna_violations, design_area, klayout_violations, logic_cells, route_violations,
                          sta_slacks, worst_slack)
from measure.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_each_corner():
    assert sta_slacks(case("sta_slow.log")) == {"setup": 29.5938, "hold": 0.8813}
    assert sta_slacks(case("sta_fast.log")) == {"setup": 29.6712, "hold": 0.1035}


def test_worst_of_two_corners_in_either_order():
    slow = sta_slacks(case("sta_slow.log"))
    fast = sta_slacks(case("sta_fast.log"))
    assert worst_slack({"slow": slow, "fast": fast}) == (0.1035, "fast", "hold")
    assert worst_slack({"fast": fast, "slow": slow}) == (0.1035, "fast", "hold")


def test_negative_setup_at_slow_wins_in_either_order():
    slow = {"setup": -0.2, "hold": 0.9}
    fast = {"setup": 29.7, "hold": 0.1}
    assert worst_slack({"slow": slow, "fast": fast}) == (-0.2, "slow", "setup")
    assert worst_slack({"fast": fast, "slow": slow}) == (-0.2, "slow", "setup")


def test_no_corner_fails():
    with pytest.raises(MeasureError):
        worst_slack({})


def test_missing_slack_line_fails():
    text = case("sta_slow.log").replace("hold_slack_ns", "hold slack")
    with pytest.raises(MeasureError, match="hold slack"):
        sta_slacks(text)


def test_garbled_slack_fails():
    text = case("sta_slow.log").replace("setup_slack_ns = 29.5938", "setup_slack_ns = 29.59.38")
    with pytest.raises(MeasureError, match="not a number"):
        sta_slacks(text)


def test_unconstrained_design_fails():
    # OpenSTA's slack where no path is constrained
    text = case("sta_slow.log").replace("setup_slack_ns = 29.5938", "setup_slack_ns = 100000000000000000000.0000")
    with pytest.raises(MeasureError, match="no constrained path"):
        sta_slacks(text)


def test_empty_sta_log_fails():
    with pytest.raises(MeasureError):
        sta_slacks("")


def test_clean_route():
    log = case("route.log")
    assert route_violations(case("route_drc_clean.rpt"), log) == 0
    assert antenna_violations(log) == 0


def test_route_violations_are_counted():
    log = case("route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert route_violations(case("route_drc_two.rpt"), log) == 2


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(MeasureError, match="counts 0"):
        route_violations(case("route_drc_two.rpt"), case("route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(MeasureError):
        route_violations("", "[INFO DRT-0180] Post processing.\n")


def test_last_antenna_check_counts():
    log = case("route.log") + "[INFO ANT-0002] Found 3 net violations.\n"
    assert antenna_violations(log) == 3


def test_route_log_without_antenna_check_fails():
    with pytest.raises(MeasureError):
        antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_klayout_count():
    assert klayout_violations(case("drc_count.rpt")) == 0
    assert klayout_violations("12\n") == 12


def test_garbled_or_empty_klayout_count_fails():
    for text in ("", "1 2\n", "error\n"):
        with pytest.raises(MeasureError):
            klayout_violations(text)


def test_area_and_cells():
    assert design_area(case("sta_fast.log")) == 1503
    metrics = {"finish__design__instance__count__stdcell": 146, "finish__design__instance__count__class:tap_cell": 46}
    assert logic_cells(metrics) == 100
    with pytest.raises(MeasureError):
        logic_cells({})
