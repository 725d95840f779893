from pathlib import Path

import pytest

from punlow import flow
from punlow.flow import FlowError

CASES = Path(__file__).parent / "cases"
SLACK = (CASES / "flow_corner_slack.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_known_slack():
    setup, hold = flow.worst_slack_ns(SLACK, ["slow", "fast"])
    assert setup == pytest.approx(24411.5297)
    assert hold == pytest.approx(0.1030)


@pytest.mark.parametrize("text, expected", [
    ("slow setup 3.5\nslow hold -0.2\nfast setup 4.0\nfast hold 0.3\n", (3.5, -0.2)),
    ("slow setup 4.0\nslow hold 0.3\nfast setup 3.5\nfast hold -0.2\n", (3.5, -0.2)),
    ("fast hold 0.3\nfast setup -1.25\nslow hold 0.6\nslow setup 2.5\n", (-1.25, 0.3)),
])
def test_worst_of_corners(text, expected):
    assert flow.worst_slack_ns(text, ["slow", "fast"]) == pytest.approx(expected)


@pytest.mark.parametrize("text, message", [
    ("slow setup 3.5\nslow hold 0.2\nfast setup 4.0\n", "hold at fast"),
    ("", "no slack for setup at slow"),
    ("slow setup 3.5\nslow hold 0.2\nfast setup 4.0\nfast hold nan-ish\n", "not a number"),
    ("slow setup 3.5\nslow hold 0.2\nfast setup 4.0\nfast hold 1e+30\n", "no path was timed"),
    ("worst slack max 3.5\n", "not 'CORNER"),
    ("slow setup 3.5\nslow setup 3.6\n", "given twice"),
    ("typical setup 3.5\n", "not asked for"),
])
def test_bad_slack_report(text, message):
    with pytest.raises(FlowError, match=message):
        flow.worst_slack_ns(text, ["slow", "fast"])


def test_route_count_is_the_last_iteration():
    assert flow.route_violations(ROUTE) == 2
    assert flow.route_violations(ROUTE.replace("violations = 2.", "violations = 0.")) == 0


@pytest.mark.parametrize("text, message", [
    (ROUTE.split("[INFO DRT-0198]")[0], "complete detail routing"),
    (ROUTE.replace("violations = 2.", "violations = two."), "unread violation line"),
    ("[INFO DRT-0198] Complete detail routing.\n", "no violation count"),
])
def test_bad_route_log(text, message):
    with pytest.raises(FlowError, match=message):
        flow.route_violations(text)


def test_main(tmp_path, capsys):
    arguments = ["--route-log", str(CASES / "flow_route.log"), "--corners", "slow", "fast"]
    assert flow.main(["--slack", str(CASES / "flow_corner_slack.rpt"), *arguments]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 24411.5297", "hold_slack_ns = 0.1030", "route_violations = 2"]
    assert flow.main(["--slack", str(tmp_path / "absent.rpt"), *arguments]) == 1
    assert "absent.rpt" in capsys.readouterr().err
