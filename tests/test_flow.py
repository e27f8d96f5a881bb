import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def corner(name, setup, hold, power=0.05, area=75.16):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "power_mw": power, "area_um2": area}


def logs_from(tmp_path, route="route_clean.log", slow="timing_slow.log", fast="timing_fast.log"):
    for source, target in ((route, "5_2_route.log"), (slow, "timing_slow.log"), (fast, "timing_fast.log")):
        if source:
            shutil.copy(CASES / source, tmp_path / target)
    return tmp_path


# detailed route

def test_the_last_iteration_count_is_taken():
    assert flow.route_violations(case("route_clean.log")) == 0
    assert flow.route_violations(case("route_dirty.log")) == 38


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("    Completing 100% with 0 violations.\n")


def test_a_garbled_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n")


# timing logs

def test_known_figures_of_the_slow_corner():
    figures = flow.corner_figures(case("timing_slow.log"), "slow")
    assert figures == {
        "setup_slack_ns": 1.5369, "hold_slack_ns": 0.0865,
        "power_mw": 0.051108, "area_um2": 75.160,
    }


def test_a_negative_slack_keeps_its_sign():
    figures = flow.corner_figures(case("timing_fast_violated.log"), "fast")
    assert figures["hold_slack_ns"] == -0.0123


def test_a_log_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(case("timing_slow.log"), "fast")


@pytest.mark.parametrize("name", [
    "timing_slow_garbled.log", "timing_slow_cut.log", "timing_slow_unconstrained.log",
])
def test_a_bad_timing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(case(name), "slow")


def test_an_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures("", "slow")


# worst over the corners

@pytest.mark.parametrize("slow_first", [True, False])
def test_the_worst_slacks_are_picked_in_either_order(slow_first):
    figures = {
        "slow": corner("slow", setup=0.8, hold=0.09, power=0.05),
        "fast": corner("fast", setup=2.4, hold=0.03, power=0.08),
    }
    if not slow_first:
        figures = dict(reversed(figures.items()))
    worst = flow.worst_figures(figures)
    assert worst["setup_slack_ns"] == 0.8
    assert worst["hold_slack_ns"] == 0.03
    assert worst["power_mw"] == 0.08
    assert worst["area_um2"] == 75.16


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_worst_of_swapped_slacks(slow_first):
    figures = {
        "slow": corner("slow", setup=2.4, hold=-0.01),
        "fast": corner("fast", setup=-0.2, hold=0.05),
    }
    if not slow_first:
        figures = dict(reversed(figures.items()))
    worst = flow.worst_figures(figures)
    assert worst["setup_slack_ns"] == -0.2
    assert worst["hold_slack_ns"] == -0.01


def test_a_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_figures({"slow": corner("slow", 1.0, 0.1)})


def test_corners_with_different_areas_fail():
    with pytest.raises(flow.FlowError):
        flow.worst_figures({"slow": corner("slow", 1.0, 0.1, area=75.0),
                            "fast": corner("fast", 1.0, 0.1, area=80.0)})


# reports on disk

def test_figures_are_read_from_the_flow_logs(tmp_path):
    violations, by_corner = flow.read_figures(logs_from(tmp_path))
    assert violations == 0
    assert by_corner["fast"]["hold_slack_ns"] == 0.0310
    assert by_corner["slow"]["setup_slack_ns"] == 1.5369


@pytest.mark.parametrize("missing", ["route", "slow", "fast"])
def test_a_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.read_figures(logs_from(tmp_path, **{missing: None}))
