from pathlib import Path

import pytest

from tensiondoubler import flow

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "flow_report.log").read_text()


def test_report_figures_keep_their_sign():
    figures = flow.read_figures(REPORT)
    assert figures == {"setup_slack_ns": 12.0997, "hold_slack_ns": -0.0912, "antenna_nets": 2}


@pytest.mark.parametrize("old, new", [
    ("figure hold_slack_ns -0.0912\n", ""),
    ("figure setup_slack_ns 12.0997", "figure setup_slack_ns 12.0x97"),
    ("figure setup_slack_ns 12.0997", "figure setup_slack_ns nan"),
    ("figure hold_slack_ns -0.0912", "figure hold_slack_ns 1e+30"),
    ("figure antenna_nets 2", "figure antenna_nets 2\nfigure antenna_nets 0"),
    ("figure antenna_nets 2", "figure antenna_nets 1.5"),
    ("figure antenna_nets 2", "figure antenna_count 2"),
])
def test_garbled_or_missing_report_fails(old, new):
    assert old in REPORT
    with pytest.raises(flow.FlowError):
        flow.read_figures(REPORT.replace(old, new))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures("")


def test_route_errors_are_read():
    assert flow.route_errors('{"detailedroute__route__drc_errors": 3, "other": 1.5}') == 3
    assert flow.route_errors('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__drc_errors__iter:0": 20}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": true}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_errors(text)
