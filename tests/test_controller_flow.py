# Controller flow report tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.controller_flow import (  # noqa: E402
    FlowError, parse_slack, read, route_violations, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"
SETUP = ("setup", "recovery")
HOLD = ("hold", "removal")


def slack_text(values):
    return "\n".join(f"slack {scene} {check} {value}" for (scene, check), value in values.items())


def full_slack(**changes):
    values = {(scene, check): 1.0 for scene in ("slow", "fast")
              for check in ("setup", "hold", "recovery", "removal")}
    for key, value in changes.items():
        scene, check = key.split("_")
        values[(scene, check)] = value
    return values


# Known answers
def test_slack_known_answer():
    slack = parse_slack(read(CASES / "controller_flow_slack.txt"))
    assert slack[("slow", "setup")] == pytest.approx(1.7391)
    assert slack[("fast", "hold")] == pytest.approx(0.2255)
    assert worst_slack(slack, SETUP) == pytest.approx(-0.31)
    assert worst_slack(slack, HOLD) == pytest.approx(0.2255)


def test_route_known_answer():
    log = read(CASES / "controller_flow_route_excerpt.txt")
    assert route_violations(log, read(CASES / "controller_flow_route_drc.rpt")) == 2


def test_route_clean():
    log = "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert route_violations(log, "") == 0


# Worst picked in both orders
@pytest.mark.parametrize("first, second", [(0.4, -0.2), (-0.2, 0.4)])
def test_worst_setup_both_orders(first, second):
    slack = parse_slack(slack_text(full_slack(slow_setup=first, fast_recovery=second)))
    assert worst_slack(slack, SETUP) == pytest.approx(-0.2)


@pytest.mark.parametrize("first, second", [(0.05, 0.3), (0.3, 0.05)])
def test_worst_hold_both_orders(first, second):
    slack = parse_slack(slack_text(full_slack(fast_hold=first, slow_removal=second)))
    assert worst_slack(slack, HOLD) == pytest.approx(0.05)


def test_hold_ignores_setup():
    slack = parse_slack(slack_text(full_slack(slow_setup=-3.0, fast_hold=0.5)))
    assert worst_slack(slack, HOLD) == pytest.approx(0.5)


# Missing and garbled input
def test_garbled_slack_raises():
    with pytest.raises(FlowError):
        parse_slack(read(CASES / "controller_flow_slack_garbled.txt"))


def test_missing_scene_raises():
    values = full_slack()
    del values[("fast", "removal")]
    with pytest.raises(FlowError):
        parse_slack(slack_text(values))


def test_unknown_scene_raises():
    with pytest.raises(FlowError):
        parse_slack(slack_text(full_slack()) + "\nslack typical setup 1.0\n")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "6_finish.rpt")


def test_route_without_count_raises():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_route_report_disagrees_raises():
    log = read(CASES / "controller_flow_route_excerpt.txt")
    with pytest.raises(FlowError):
        route_violations(log, "")
