import json

import pytest

from orcdqs.flow_figures import (FlowFiguresError, congestion_violations, corner_report, figures, metrics, power_report,
                                 route_violations, unrouted_nets, worst)

ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__route__drc_errors__iter:0": 215,
         "detailedroute__antenna__violating__nets": 2, "detailedroute__route__wirelength": 3605}
FINISH = {"finish__timing__setup__ws": 1510.9, "finish__timing__hold__ws": 22.463}
REPORT = """time_unit_ns 0.001
setup slow 1.510895
hold slow 0.050646
setup fast 1.598515
hold fast 0.022463
"""


# METRICS FILES
def test_metrics_reads_a_dictionary():
    assert metrics(json.dumps(ROUTE))["detailedroute__route__drc_errors"] == 3


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": 3", "[1, 2]"])
def test_metrics_refuses_garbled_text(text):
    with pytest.raises(FlowFiguresError):
        metrics(text)


# ROUTE VIOLATIONS
def test_route_violations_add_the_router_and_the_antenna_checker():
    assert route_violations(ROUTE) == 5
    assert route_violations({**ROUTE, "detailedroute__antenna__violating__nets": 0}) == 3


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_route_violations_need_both_counts(key):
    with pytest.raises(FlowFiguresError):
        route_violations({name: value for name, value in ROUTE.items() if name != key})


@pytest.mark.parametrize("value", ["0", None, 1.5, -1, True])
def test_route_violations_refuse_a_count_that_is_not_one(value):
    with pytest.raises(FlowFiguresError):
        route_violations({**ROUTE, "detailedroute__route__drc_errors": value})


# CORNER REPORT
def test_corner_report_reads_every_corner():
    unit, slacks = corner_report(REPORT)
    assert unit == pytest.approx(0.001)
    assert slacks[("setup", "slow")] == pytest.approx(1.510895)
    assert slacks[("hold", "fast")] == pytest.approx(0.022463)
    assert slacks[("hold", "slow")] == pytest.approx(0.050646)


def test_corner_report_keeps_a_negative_slack():
    _, slacks = corner_report(REPORT.replace("hold fast 0.022463", "hold fast -0.0315"))
    assert slacks[("hold", "fast")] == pytest.approx(-0.0315)


@pytest.mark.parametrize("line", ["setup slow 1.510895", "time_unit_ns 0.001"])
def test_corner_report_refuses_a_missing_line(line):
    with pytest.raises(FlowFiguresError):
        corner_report(REPORT.replace(line, ""))


@pytest.mark.parametrize("extra", ["hold fast 0.5", "time_unit_ns 0.001", "hold fast", "setup typical 1.0",
                                   "recovery slow 1.0", "hold fast 0.02 ps", "setup slow 1e+30",
                                   "time_unit_ns 0"])
def test_corner_report_refuses_a_garbled_or_extra_line(extra):
    with pytest.raises(FlowFiguresError):
        corner_report(REPORT + extra + "\n")


def test_corner_report_refuses_an_empty_file():
    with pytest.raises(FlowFiguresError):
        corner_report("")


# WORST CORNER
def test_worst_picks_the_smaller_slack_in_either_order():
    first = {("hold", "slow"): 0.05, ("hold", "fast"): 0.02, ("setup", "slow"): 1.5, ("setup", "fast"): 1.6}
    second = {("hold", "slow"): 0.02, ("hold", "fast"): 0.05, ("setup", "slow"): 1.6, ("setup", "fast"): 1.5}
    assert worst(first, "hold") == (pytest.approx(0.02), "fast")
    assert worst(second, "hold") == (pytest.approx(0.02), "slow")
    assert worst(first, "setup") == (pytest.approx(1.5), "slow")
    assert worst(second, "setup") == (pytest.approx(1.5), "fast")


def test_worst_picks_a_negative_slack_over_a_positive_one():
    assert worst({("setup", "slow"): -0.2, ("setup", "fast"): 0.1}, "setup") == (pytest.approx(-0.2), "slow")
    assert worst({("setup", "slow"): 0.1, ("setup", "fast"): -0.2}, "setup") == (pytest.approx(-0.2), "fast")


def test_worst_refuses_a_check_with_no_slack():
    with pytest.raises(FlowFiguresError):
        worst({("setup", "slow"): 1.0}, "hold")


# FIGURES
def test_figures_in_ns_with_their_corners():
    found = figures(ROUTE, FINISH, REPORT)
    assert found["route_violations"] == 5
    assert found["setup_slack_ns"] == pytest.approx(1.510895)
    assert found["setup_corner"] == "slow"
    assert found["hold_slack_ns"] == pytest.approx(0.022463)
    assert found["hold_corner"] == "fast"


def test_figures_scale_by_the_report_time_unit():
    report = "time_unit_ns 1\nsetup slow 1.510895\nhold slow 0.050646\nsetup fast 1.598515\nhold fast 0.022463\n"
    finish = {"finish__timing__setup__ws": 1.5109, "finish__timing__hold__ws": 0.022463}
    assert figures(ROUTE, finish, report)["hold_slack_ns"] == pytest.approx(0.022463)
    with pytest.raises(FlowFiguresError):
        figures(ROUTE, FINISH, report)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_figures_refuse_a_missing_final_slack(key):
    with pytest.raises(FlowFiguresError):
        figures(ROUTE, {name: value for name, value in FINISH.items() if name != key}, REPORT)


def test_figures_refuse_a_worst_corner_that_the_final_report_does_not_share():
    with pytest.raises(FlowFiguresError):
        figures(ROUTE, {**FINISH, "finish__timing__hold__ws": 50.646}, REPORT)
    with pytest.raises(FlowFiguresError):
        figures(ROUTE, {**FINISH, "finish__timing__setup__ws": 1598.5}, REPORT)


# POWER
POWER = """finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.17e-05   3.19e-06   4.70e-07   4.54e-05  34.3%
Total                  8.73e-05   4.24e-05   2.51e-06   1.32e-04 100.0%
                          66.0%      32.1%       1.9%
Corner: fast
Group                  Internal  Switching    Leakage      Total
Total                  1.45e-04   6.47e-05   1.22e-07   2.10e-04 100.0%
                          69.1%      30.8%       0.1%

==========================================================================
finish report_design_area
"""


def test_power_report_reads_each_corner_total():
    powers = power_report("earlier lines\n" + POWER)
    assert powers == {"slow": pytest.approx(1.32e-4), "fast": pytest.approx(2.10e-4)}


def test_power_report_refuses_a_missing_corner():
    with pytest.raises(FlowFiguresError):
        power_report(POWER.replace("Corner: fast", "Corner: typical"))
    with pytest.raises(FlowFiguresError):
        power_report(POWER.split("Corner: fast")[0])


def test_power_report_refuses_a_missing_or_repeated_section():
    with pytest.raises(FlowFiguresError):
        power_report(POWER.replace("report_power", "report_area"))
    with pytest.raises(FlowFiguresError):
        power_report(POWER + POWER)
    with pytest.raises(FlowFiguresError):
        power_report("")


# CONGESTION
CONGESTION = """violation type: Horizontal congestion
\tsrcs: net:_0483_ net:_0506_ net:net22
\tcomment: capacity:9 usage:10 overflow:1
\tbbox = (5.4000, 0.0000) - (5.9400, 0.5400) on Layer -
violation type: Vertical congestion
\tsrcs: net:_0155_ net:n\\[0\\]
\tcomment: capacity:11 usage:13 overflow:2
\tbbox = (1.6200, 9.7200) - (2.1600, 10.2600) on Layer -
"""


def test_congestion_violations_count_each_place():
    assert congestion_violations(CONGESTION) == 2
    assert congestion_violations(CONGESTION.split("violation type: Vertical")[0]) == 1


def test_congestion_violations_refuse_an_empty_or_garbled_report():
    with pytest.raises(FlowFiguresError):
        congestion_violations("")
    with pytest.raises(FlowFiguresError):
        congestion_violations(CONGESTION.replace("usage:13", "usage:12"))
    with pytest.raises(FlowFiguresError):
        congestion_violations(CONGESTION.replace("\tcomment: capacity:9 usage:10 overflow:1\n", ""))


UNROUTED = """[INFO DRT-0195] Start 0th optimization iteration.
Failed to find a path between pin div and source aps:
[ERROR DRT-0255] Maze Route cannot find path of net div in worker of routeBox ( 0 0 ) ( 3780 3780 ).
[ERROR DRT-0255] Maze Route cannot find path of net s[0] in worker of routeBox ( 7560 0 ) ( 11340 3780 ).
[ERROR DRT-0255] Maze Route cannot find path of net div in worker of routeBox ( 3780 0 ) ( 7560 3780 ).
Error: detail_route.tcl, 54 DRT-0255
"""


def test_unrouted_nets_count_each_net_once():
    assert unrouted_nets(UNROUTED) == 2
    assert unrouted_nets(UNROUTED.replace("net s[0]", "net div")) == 1


def test_unrouted_nets_refuse_a_log_without_them_or_a_garbled_line():
    with pytest.raises(FlowFiguresError):
        unrouted_nets("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowFiguresError):
        unrouted_nets("")
    with pytest.raises(FlowFiguresError):
        unrouted_nets(UNROUTED.replace("cannot find path of net div in worker", "cannot find path", 1))
