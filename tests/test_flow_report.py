# ---------------------------------------------------------------------------
# test_flow_report.py  Stock-flow slack and routing figures
# ---------------------------------------------------------------------------

import json

import pytest

from measure import flow_report

SLACK = """\
[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef, created 437 library cells
slack slow setup 97.5305
slack slow hold 0.8259
slack fast setup 98.9999
slack fast hold 0.0984
"""


def test_known_slack():
    slack = flow_report.read_slack(SLACK)
    assert slack[("slow", "setup")] == pytest.approx(97.5305)
    assert slack[("fast", "hold")] == pytest.approx(0.0984)
    assert flow_report.worst(slack, "setup") == (pytest.approx(97.5305), "slow")
    assert flow_report.worst(slack, "hold") == (pytest.approx(0.0984), "fast")


@pytest.mark.parametrize("slow, fast, expected", [
    (-0.20, 0.30, ("slow", -0.20)),
    (0.30, -0.20, ("fast", -0.20)),
])
def test_worst_hold_in_either_order(slow, fast, expected):
    text = (f"slack slow setup 5.0\nslack slow hold {slow}\n"
            f"slack fast setup 6.0\nslack fast hold {fast}\n")
    value, corner = flow_report.worst(flow_report.read_slack(text), "hold")
    assert (corner, value) == (expected[0], pytest.approx(expected[1]))


@pytest.mark.parametrize("text", [
    "",
    SLACK.replace("slack fast hold 0.0984\n", ""),
    SLACK.replace("slack slow setup 97.5305\n", ""),
    SLACK.replace("0.0984", "nan"),
    SLACK.replace("0.0984", "1e+30"),
    SLACK.replace("0.0984", "0.09x"),
    SLACK.replace("slack fast hold 0.0984", "slack fast hold"),
    SLACK.replace("slack fast hold", "slack typical hold"),
    SLACK + "slack slow setup 97.5305\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_slack(text)


def test_known_route_violations():
    metrics = {"detailedroute__route__drc_errors__iter:0": 119,
               "detailedroute__route__drc_errors": 3}
    assert flow_report.read_route_violations(json.dumps(metrics)) == 3
    metrics["detailedroute__route__drc_errors"] = 0
    assert flow_report.read_route_violations(json.dumps(metrics)) == 0


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": 0.5}),
    json.dumps([0]),
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_route_violations(text)
