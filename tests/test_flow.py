"""Tests of the flow bench's report readers."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from betal import flow  # noqa: E402
from betal.flow import FlowError  # noqa: E402

TWO_VIOLATIONS = """violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 31.2 ) - ( 20.3, 31.4 ) on Layer met1
violation type: EOL
	srcs: net7
	bbox = ( 5.0, 8.1 ) - ( 5.2, 8.3 ) on Layer met2
"""

CORNER_SLACKS = """slow setup 0.1421
slow hold 0.2182
fast setup 1.8180
fast hold 0.1325
"""


def write(work, folder, name, text):
    path = work / folder / flow.DESIGN / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def route_log(count):
    return f"[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = {count}.\n"


# Routing violations

def test_clean_route_has_no_violation(tmp_path):
    write(tmp_path, "reports", "5_route_drc.rpt", "")
    write(tmp_path, "logs", "5_2_route.log", route_log(0))
    assert flow.route_violations(tmp_path) == 0


def test_violations_are_counted(tmp_path):
    write(tmp_path, "reports", "5_route_drc.rpt", TWO_VIOLATIONS)
    write(tmp_path, "logs", "5_2_route.log", route_log(2))
    assert flow.route_violations(tmp_path) == 2


def test_report_against_log_mismatch_fails(tmp_path):
    write(tmp_path, "reports", "5_route_drc.rpt", TWO_VIOLATIONS)
    write(tmp_path, "logs", "5_2_route.log", route_log(0))
    with pytest.raises(FlowError):
        flow.route_violations(tmp_path)


def test_missing_drc_report_fails(tmp_path):
    write(tmp_path, "logs", "5_2_route.log", route_log(0))
    with pytest.raises(FlowError):
        flow.route_violations(tmp_path)


def test_route_log_without_count_fails(tmp_path):
    write(tmp_path, "reports", "5_route_drc.rpt", "")
    write(tmp_path, "logs", "5_2_route.log", "detailed_route -output_drc\n")
    with pytest.raises(FlowError):
        flow.route_violations(tmp_path)


# Slack

def test_corner_slacks_are_read(tmp_path):
    write(tmp_path, "reports", "6_corner_slack.rpt", CORNER_SLACKS)
    slacks = flow.corner_slacks(tmp_path)
    assert slacks["slow", "setup"] == pytest.approx(0.1421)
    assert slacks["fast", "hold"] == pytest.approx(0.1325)


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "reports", "6_corner_slack.rpt", "slow setup 0.1421\nslow hold 0.2182\n")
    with pytest.raises(FlowError):
        flow.corner_slacks(tmp_path)


def test_unreadable_slack_line_fails(tmp_path):
    write(tmp_path, "reports", "6_corner_slack.rpt", CORNER_SLACKS + "slow setup INF\n")
    with pytest.raises(FlowError):
        flow.corner_slacks(tmp_path)


def test_final_metrics_are_read(tmp_path):
    metrics = {"finish__timing__setup__ws": 0.1421, "finish__timing__hold__ws": 0.1325}
    write(tmp_path, "logs", "6_report.json", json.dumps(metrics))
    assert flow.final_metrics(tmp_path) == {"setup": 0.1421, "hold": 0.1325}


@pytest.mark.parametrize("hold", [None, "ERR", True])
def test_final_metrics_without_number_fail(tmp_path, hold):
    metrics = {"finish__timing__setup__ws": 0.1421}
    if hold is not None:
        metrics["finish__timing__hold__ws"] = hold
    write(tmp_path, "logs", "6_report.json", json.dumps(metrics))
    with pytest.raises(FlowError):
        flow.final_metrics(tmp_path)


def test_missing_final_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.final_metrics(tmp_path)
