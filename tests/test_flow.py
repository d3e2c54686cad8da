import json

import pytest

from flow import flow

METRICS = json.dumps({"detailedroute__route__drc_errors__iter:0": 23, "detailedroute__route__drc_errors__iter:6": 2,
                      "detailedroute__route__drc_errors": 2})
REPORT = """violation type: Metal Spacing
	srcs: net:net37
	bbox = (55.0400, 41.9600) - (55.0550, 42.1100) on Layer met1
violation type: Short
	srcs: net:net12 net:net40
	bbox = (20.1000, 11.3000) - (20.2400, 11.4400) on Layer met2
"""

TIMING = """Startpoint: cmp (input port clocked by clk)
                                    12.051   slack (MET)
check_setup -verbose
corner slow
setup_slack_ns 12.0513
hold_slack_ns -0.0427
"""


def test_violations_known():
    assert flow.parse_violations(METRICS, REPORT) == 2


def test_no_violations():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    assert flow.parse_violations(metrics, "") == 0


@pytest.mark.parametrize("metrics, report", [
    (METRICS, REPORT.split("violation type: Short")[0]),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 23}), REPORT),
    (METRICS[:20], REPORT),
    (json.dumps({"detailedroute__route__drc_errors": "2"}), REPORT),
    ("", ""),
], ids=["report disagrees", "no final count", "truncated metrics", "count not a number", "empty"])
def test_bad_route_reports_fail(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.parse_violations(metrics, report)


def test_timing_known():
    assert flow.parse_timing(TIMING, "slow") == {"setup": 12.0513, "hold": -0.0427}


def test_timing_keeps_setup_and_hold_apart():
    swapped = TIMING.replace("setup_slack_ns 12.0513", "setup_slack_ns -0.0427").replace(
        "hold_slack_ns -0.0427", "hold_slack_ns 12.0513")
    assert flow.parse_timing(swapped, "slow") == {"setup": -0.0427, "hold": 12.0513}


@pytest.mark.parametrize("log, corner", [
    (TIMING, "fast"),
    (TIMING.replace("hold_slack_ns -0.0427\n", ""), "slow"),
    (TIMING + "hold_slack_ns 0.3\n", "slow"),
    (TIMING.replace("-0.0427", "-0.04x7"), "slow"),
    (TIMING.replace("12.0513", "1.0000e+30"), "slow"),
    (TIMING.replace("check_setup -verbose", "Warning: There are 3 unconstrained endpoints."), "slow"),
    (TIMING[:len(TIMING) // 2], "slow"),
    ("", "slow"),
], ids=["other corner", "no hold", "two holds", "garbled number", "nothing timed", "warning", "truncated", "empty"])
def test_bad_timing_log_fails(log, corner):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(log, corner)
