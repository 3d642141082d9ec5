import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import bist_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLACK = (CASES / "bist_flow_scene_slack.rpt").read_text()
ROUTE = (CASES / "bist_flow_route.json").read_text()


def swap_scenes(text):
    return text.replace(" slow", " @").replace(" fast", " slow").replace(" @", " fast")


def reverse_sections(text):
    return "\n\n".join(reversed(text.strip().split("\n\n"))) + "\n"


# SLACK
def test_known_worst_slacks():
    assert bist_flow.worst_slacks(SLACK) == {"setup": pytest.approx(1.2345), "hold": pytest.approx(0.0871)}


def test_worst_scene_in_either_place():
    for text in (swap_scenes(SLACK), reverse_sections(SLACK), reverse_sections(swap_scenes(SLACK))):
        assert bist_flow.worst_slacks(text) == {"setup": pytest.approx(1.2345), "hold": pytest.approx(0.0871)}


def test_worst_group_in_either_order():
    slower = SLACK.replace("asynchronous                            5.7490", "asynchronous                            0.7490")
    assert bist_flow.worst_slacks(slower)["setup"] == pytest.approx(0.749)
    lines = slower.splitlines()
    start = lines.index("setup fast") + 3
    lines[start], lines[start + 1] = lines[start + 1], lines[start]
    assert bist_flow.worst_slacks("\n".join(lines))["setup"] == pytest.approx(0.749)


def test_negative_slack_keeps_its_sign():
    violated = SLACK.replace("0.5761", "-0.0420")
    assert bist_flow.worst_slacks(violated)["hold"] == pytest.approx(-0.042)


def test_hook_pairs_setup_with_max_and_hold_with_min():
    assert "setup max hold min" in bist_flow.SCENE_SLACK_TCL
    assert "foreach scene {slow fast}" in bist_flow.SCENE_SLACK_TCL


@pytest.mark.parametrize("text", [
    "",
    SLACK.split("hold fast")[0],
    SLACK.replace("setup fast", "setup typical"),
    SLACK.replace("hold fast", "hold slow"),
    SLACK.replace("0.0871", "0,0871"),
    SLACK.replace("clk                                     4.0322", "clk"),
    SLACK.replace("4.0322", "INF"),
    SLACK.replace("clk                                     0.0871", "No paths found."),
    "clk 1.0\n" + SLACK,
])
def test_missing_or_garbled_slack_report_fails(text):
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slacks(text)


# ROUTING
def test_known_violation_count():
    assert bist_flow.route_violations(ROUTE) == 3


@pytest.mark.parametrize("value", [None, "3", 3.0, -1, True])
def test_garbled_violation_count_fails(value):
    metrics = json.loads(ROUTE)
    if value is None:
        del metrics["detailedroute__route__drc_errors"]
    else:
        metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(bist_flow.FlowError):
        bist_flow.route_violations(json.dumps(metrics))


@pytest.mark.parametrize("text", ["", ROUTE[:40], "[3]"])
def test_unreadable_route_metrics_fail(text):
    with pytest.raises(bist_flow.FlowError):
        bist_flow.route_violations(text)


# RUN FOLDER
def test_missing_reports_fail(tmp_path):
    with pytest.raises(bist_flow.FlowError):
        bist_flow.read_figures(tmp_path)
