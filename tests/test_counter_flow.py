import json

import pytest

from aurvo.counter_flow import FlowError, read_route_violations, read_slacks

ROUTE_METRICS = {
    "detailedroute__route__net": 262,
    "detailedroute__route__drc_errors__iter:0": 37,
    "detailedroute__route__drc_errors__iter:4": 0,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 0,
}

STA_TAIL = """\
                                  1.45   slack (MET)

setup_slack_ns 1.4474
hold_slack_ns -0.0263
"""


# routing violations

def test_route_violations_known_answer(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(ROUTE_METRICS))
    assert read_route_violations(path) == 3


def test_route_violations_missing_count(tmp_path):
    path = tmp_path / "5_2_route.json"
    metrics = dict(ROUTE_METRICS)
    del metrics["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        read_route_violations(path)


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0', "[]",
                                  '{"detailedroute__route__drc_errors": "none"}'])
def test_route_violations_garbled(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(FlowError):
        read_route_violations(path)


def test_route_violations_missing_file(tmp_path):
    with pytest.raises(FlowError):
        read_route_violations(tmp_path / "5_2_route.json")


# slack

def test_slacks_known_answer():
    assert read_slacks(STA_TAIL) == {"setup": 1.4474, "hold": -0.0263}


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns 1.4474\n",
    "setup_slack_ns 1.4474\nhold_slack_ns nan\n",
    "setup_slack_ns 1e+30\nhold_slack_ns 0.6\n",
    "setup_slack_ns 1.4474\nhold_slack_ns 0.6x\n",
    STA_TAIL + "hold_slack_ns 0.5\n",
])
def test_slacks_missing_or_garbled(text):
    with pytest.raises(FlowError):
        read_slacks(text)
