"""Figures of the flow bench"""

from pathlib import Path

import pytest

from parade_tap import flow

CASES = Path(__file__).resolve().parent / "cases"


def timing(name):
    return flow.read_timing((CASES / f"flow_timing_{name}.txt").read_text())


def route(name, log=None):
    return flow.route_violations((CASES / f"flow_route_{name}.rpt").read_text(),
                                 (CASES / f"flow_route_{log or name}.log").read_text())


# Timing reports

def test_slacks_in_ns():
    slow = timing("slow")
    assert slow["corner"] == "slow"
    assert slow["setup_slack_ns"] == pytest.approx(0.4453, abs=1e-4)
    assert slow["hold_slack_ns"] == pytest.approx(0.05138, abs=1e-5)


def test_derate_read_back():
    assert flow.derate_pct(timing("slow")) == 5.0
    assert flow.derate_pct(timing("no_derate")) == 0.0


def test_derate_takes_the_smaller_side():
    figures = dict(timing("slow"), late_derate=1.05, early_derate=0.97)
    assert flow.derate_pct(figures) == 3.0
    figures = dict(timing("slow"), late_derate=1.02, early_derate=0.95)
    assert flow.derate_pct(figures) == 2.0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    worst = flow.worst_corners([timing(name) for name in order])
    # Setup is worst at the slow corner, hold at the fast one
    assert worst["setup_slack_ns"] == pytest.approx(0.4453, abs=1e-4)
    assert worst["hold_slack_ns"] == pytest.approx(0.01318, abs=1e-5)
    assert worst["derate_pct"] == 5.0


def test_negative_hold_stays_negative():
    # The flow with the fast corner's Liberty left out of its repair
    worst = flow.worst_corners([timing("fault_slow"), timing("fault_fast")])
    assert worst["hold_slack_ns"] == pytest.approx(-0.012110, abs=1e-6)
    assert worst["setup_slack_ns"] == pytest.approx(0.4454, abs=1e-4)


def test_one_corner_is_not_enough():
    with pytest.raises(ValueError):
        flow.worst_corners([timing("slow")])
    with pytest.raises(ValueError):
        flow.worst_corners([timing("slow"), timing("slow")])


@pytest.mark.parametrize("name", ["garbled", "unfinished", "untimed"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ValueError):
        timing(name)


def test_empty_timing_report_fails():
    with pytest.raises(ValueError):
        flow.read_timing("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow.report_text(tmp_path / "timing_slow.txt")


def test_repeated_line_fails():
    text = (CASES / "flow_timing_slow.txt").read_text().replace("end", "hold_slack_s 1e-11\nend")
    with pytest.raises(ValueError):
        flow.read_timing(text)


def test_no_register_fails():
    text = (CASES / "flow_timing_slow.txt").read_text().replace("derate_pins 217", "derate_pins 0")
    with pytest.raises(ValueError):
        flow.read_timing(text)


# Routing reports

def test_clean_route():
    assert route("clean") == 0


def test_dirty_route_counts_each_violation():
    assert route("dirty") == 23


def test_report_and_log_must_agree():
    with pytest.raises(ValueError):
        route("clean", log="dirty")
    with pytest.raises(ValueError):
        route("dirty", log="clean")


def test_garbled_route_report_fails():
    with pytest.raises(ValueError):
        route("garbled", log="dirty")


def test_log_without_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_flow_variables_need_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ValueError, match="FLOW_HOME is not set"):
        flow.flow_variables(["PLATFORM"])
