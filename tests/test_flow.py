import os

import pytest

import flow
from flow import FlowError

CASES = os.path.join(os.path.dirname(__file__), "cases")

CORNER_OUTPUT = """[INFO ODB-0227] LEF file: sg13g2_tech.lef
setup_slack_ns = 14.698
hold_slack_ns = 0.366
[INFO ANT-0002] Found 0 net violations.
antenna_nets = 2
unrouted_nets = 1
"""


def corner(setup, hold, antennas=0, unrouted=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "antenna_nets": antennas, "unrouted_nets": unrouted}


def test_figures_of_a_corner():
    figures = flow.read_figures(CORNER_OUTPUT, flow.CORNER_FIGURES)
    assert figures == {"setup_slack_ns": 14.698, "hold_slack_ns": 0.366,
                       "antenna_nets": 2, "unrouted_nets": 1}


@pytest.mark.parametrize("text", [
    CORNER_OUTPUT.replace("hold_slack_ns = 0.366\n", ""),
    CORNER_OUTPUT.replace("0.366", "INF"),
    CORNER_OUTPUT.replace("0.366", "-INF"),
    CORNER_OUTPUT.replace("0.366", "0.36.6"),
    CORNER_OUTPUT + "setup_slack_ns = 1.0\n",
    "",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(FlowError):
        flow.read_figures(text, flow.CORNER_FIGURES)


def test_route_drc_count():
    with open(os.path.join(CASES, "flow_route_drc.rpt")) as handle:
        assert flow.count_route_drc(handle.read()) == 33


def test_empty_route_drc_is_clean():
    assert flow.count_route_drc("") == 0


def test_route_drc_garbled_or_cut_fails():
    with open(os.path.join(CASES, "flow_route_drc.rpt")) as handle:
        lines = handle.read().splitlines()
    with pytest.raises(FlowError):
        flow.count_route_drc("\n".join(lines[:-1]))
    with pytest.raises(FlowError):
        flow.count_route_drc("\n".join(lines[:5] + ["Total violations: 3"] + lines[5:]))
    with pytest.raises(FlowError):
        flow.count_route_drc("\n".join(line for line in lines if "srcs" not in line))


@pytest.mark.parametrize("slow, fast, setup, hold", [
    (corner(14.7, 0.37), corner(15.3, 0.13), 14.7, 0.13),
    (corner(15.3, 0.13), corner(14.7, 0.37), 14.7, 0.13),
    (corner(-0.2, 0.5), corner(3.0, -0.04), -0.2, -0.04),
    (corner(3.0, -0.04), corner(-0.2, 0.5), -0.2, -0.04),
])
def test_worst_slack_over_corners(slow, fast, setup, hold):
    figures = flow.combine({"slow": slow, "fast": fast}, 0)
    assert figures["setup_slack_ns"] == setup
    assert figures["hold_slack_ns"] == hold


def test_violations_add_up():
    figures = flow.combine({"slow": corner(1, 1, 2, 3), "fast": corner(1, 1, 2, 3)}, 5)
    assert figures["violations"] == 10


def test_missing_corner_or_disagreeing_database_fails():
    with pytest.raises(FlowError):
        flow.combine({"slow": corner(1, 1)}, 0)
    with pytest.raises(FlowError):
        flow.combine({"slow": corner(1, 1, 1, 0), "fast": corner(1, 1, 0, 0)}, 0)
