# ============================================================================
# test_logic_flow.py  Figures read from the stock flow on escat_dig
# ============================================================================

import pytest

from benches.logic_flow import (FlowError, design_size, parse_worst_slack, route_violations,
                                worst_over_corners)

SLACK_LOG = """\
OpenROAD v2.0
worst slack max 7997.9785
worst slack min 0.1324
Startpoint: rst_n (input port clocked by clk)
"""


def test_known_slack_log():
    assert parse_worst_slack(SLACK_LOG) == {"setup": 7997.9785, "hold": 0.1324}


def test_negative_slack_is_read():
    log = SLACK_LOG.replace("min 0.1324", "min -0.0420")
    assert parse_worst_slack(log)["hold"] == -0.042


@pytest.mark.parametrize("kind", ["max", "min"])
def test_missing_slack_fails(kind):
    log = "\n".join(line for line in SLACK_LOG.splitlines() if f"slack {kind}" not in line)
    with pytest.raises(FlowError, match="no"):
        parse_worst_slack(log)


@pytest.mark.parametrize("line", ["worst slack max", "worst slack max 7997.97 ns", "worst slack max abc",
                                  "worst slack typ 1.0"])
def test_garbled_slack_fails(line):
    log = SLACK_LOG.replace("worst slack max 7997.9785", line)
    with pytest.raises(FlowError, match="garbled"):
        parse_worst_slack(log)


@pytest.mark.parametrize("value", ["INF", "1e30", "nan"])
def test_untimed_slack_fails(value):
    with pytest.raises(FlowError, match="nothing was timed"):
        parse_worst_slack(SLACK_LOG.replace("7997.9785", value))


def test_repeated_slack_fails():
    with pytest.raises(FlowError, match="twice"):
        parse_worst_slack(SLACK_LOG + "worst slack min 0.5\n")


def test_worst_over_corners_in_both_orders():
    slow = {"setup": 7997.9, "hold": 0.39}
    fast = {"setup": 7999.0, "hold": 0.13}
    expected = {"setup": (7997.9, "slow"), "hold": (0.13, "fast")}
    assert worst_over_corners({"slow": slow, "fast": fast}) == expected
    assert worst_over_corners({"fast": fast, "slow": slow}) == expected


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_over_corners({})


def test_route_violations():
    assert route_violations({"detailedroute__route__drc_errors": 0}) == 0
    assert route_violations({"detailedroute__route__drc_errors": 3, "detailedroute__route__drc_errors__iter:0": 185}) == 3


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors__iter:0": 185},
                                     {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": 1.5}])
def test_unreadable_route_violations_fail(metrics):
    with pytest.raises(FlowError):
        route_violations(metrics)


def test_design_size():
    metrics = {"finish__design__instance__count": 724, "finish__design__instance__area": 10452.8,
               "finish__design__core__area": 23079.2, "finish__design__instance__count__class:fill_cell": 3593}
    assert design_size(metrics) == (724, 10452.8, 23079.2)


def test_missing_size_fails():
    with pytest.raises(FlowError, match="core"):
        design_size({"finish__design__instance__count": 724, "finish__design__instance__area": 10452.8})
