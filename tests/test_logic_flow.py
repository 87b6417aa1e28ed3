from pathlib import Path

import pytest

from slical import logic_flow
from slical.logic_flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_from_last_iteration():
    assert logic_flow.route_violations(case("logic_flow_route.log")) == 5


def test_route_violations_clean():
    text = case("logic_flow_route.log").replace("= 5.", "= 0.")
    assert logic_flow.route_violations(text) == 0


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("[INFO DRT-0198]")[0], "did not complete"),
    (lambda text: text.replace("Number of violations", "Violations"), "no violation count"),
    (lambda text: text.replace("= 5.", "= five."), "cannot read"),
    (lambda text: "", "did not complete"),
])
def test_route_violations_refuses_bad_log(change, message):
    with pytest.raises(FlowError, match=message):
        logic_flow.route_violations(change(case("logic_flow_route.log")))


def test_corner_slacks_known_answer():
    slow = logic_flow.corner_slacks(case("logic_flow_sta_slow.log"))
    fast = logic_flow.corner_slacks(case("logic_flow_sta_fast.log"))
    assert slow == {"setup_slack_ns": pytest.approx(0.65201, abs=1e-5),
                    "hold_slack_ns": pytest.approx(0.28015, abs=1e-5)}
    assert fast == {"setup_slack_ns": pytest.approx(1.1934, abs=1e-5),
                    "hold_slack_ns": pytest.approx(-0.0427, abs=1e-5)}


# Setup is worst at slow and hold at fast, so each figure must come from its own corner
def test_worst_slacks_in_either_order():
    slow = logic_flow.corner_slacks(case("logic_flow_sta_slow.log"))
    fast = logic_flow.corner_slacks(case("logic_flow_sta_fast.log"))
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = logic_flow.worst_slacks(corners)
        assert worst["setup_slack_ns"] == pytest.approx(0.65201, abs=1e-5)
        assert worst["hold_slack_ns"] == pytest.approx(-0.0427, abs=1e-5)


@pytest.mark.parametrize("first, second", [((0.3, 0.2), (0.5, 0.1)), ((0.5, 0.1), (0.3, 0.2))])
def test_worst_slacks_swapped_corners(first, second):
    corners = {name: dict(zip(logic_flow.SLACKS, values)) for name, values in (("slow", first), ("fast", second))}
    assert logic_flow.worst_slacks(corners) == {"setup_slack_ns": 0.3, "hold_slack_ns": 0.1}


def test_worst_slacks_needs_a_corner():
    with pytest.raises(FlowError):
        logic_flow.worst_slacks({})


def test_corner_slacks_refuses_garbled_report():
    with pytest.raises(FlowError, match="cannot read"):
        logic_flow.corner_slacks(case("logic_flow_sta_garbled.log"))


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns = 0.65\n", "no hold_slack_ns"),
    ("", "no setup_slack_ns, hold_slack_ns"),
    ("setup_slack_ns = 0.65\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n", "twice"),
    ("setup_slack_ns = 1.0000000433293989e+39\nhold_slack_ns = 0.2\n", "no constrained path"),
    ("setup_slack_ns = 0.65\nhold_slack_ns = -1e30\n", "no constrained path"),
    ("setup_slack_ns = 0.65\nhold_slack_ns = nan\n", "cannot read|no constrained path"),
])
def test_corner_slacks_refuses_incomplete_report(text, message):
    with pytest.raises(FlowError, match=message):
        logic_flow.corner_slacks(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        logic_flow.read(tmp_path / "5_2_route.log")


def test_flow_variables():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /kit/slow.lib\nmake: Nothing to be done.\n"
    assert logic_flow.flow_variables(text, ["CORNERS", "SLOW_LIB_FILES"]) == {
        "CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/kit/slow.lib"]}
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        logic_flow.flow_variables(text + "FAST_LIB_FILES: \n", ["CORNERS", "FAST_LIB_FILES"])
