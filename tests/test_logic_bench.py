"""Lane code helpers and result tally of the logic bench"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "cocotb")]

from harness import dwells, lane_code, lane_vectors, sweep_result  # noqa: E402
from simulate import tally as tally_output  # noqa: E402


# Lane code table

def test_code_3_blends_tap_0_and_1():
    assert lane_vectors(3) == (0b0001, 0b0001, 0b111)


@pytest.mark.parametrize("code, vectors", [
    (16, (0b0010, 0b0001, 0xFFFF)),
    (20, (0b0010, 0b0001, 0x0FFF)),
    (35, (0b0010, 0b0010, 0b111)),
    (112, (0b0001, 0b1000, 0xFFFF)),
    (127, (0b0001, 0b1000, 0b1)),
])
def test_sector_table(code, vectors):
    assert lane_vectors(code) == vectors


def test_every_code_decodes_back():
    assert [lane_code(*lane_vectors(code)) for code in range(128)] == list(range(128))


@pytest.mark.parametrize("vectors", [
    (0b0011, 0b0001, 0),
    (0b0001, 0b0000, 0),
    (0b0001, 0b0001, 0b101),
    (0b0100, 0b0001, 0),
    (0b0001, 0b0001, 0xFFFF),
])
def test_bad_vectors_match_no_code(vectors):
    assert lane_code(*vectors) is None


# Result tally

def tally(name):
    return tally_output(json.loads((CASES / name).read_text()))


def test_clean_run_has_no_failures():
    checks, failed, _ = tally("logic_results_pass.json")
    assert (checks, failed) == (0, [])


def test_failed_checks_count_and_cases_are_named():
    checks, failed, _ = tally("logic_results_miss.json")
    assert checks == 3
    assert failed == ["harmonic_start", "below_range"]


@pytest.mark.parametrize("name", ["logic_results_stopped.json", "logic_results_garbled.json"])
def test_unfinished_or_garbled_run_fails(name):
    with pytest.raises(ValueError):
        tally(name)


def test_missing_sections_fail():
    with pytest.raises(ValueError):
        tally_output({"results": []})
    with pytest.raises(ValueError):
        tally_output({"planned": [], "results": []})


# Monitor sweep counts

def sweep_trace(name):
    case = json.loads((CASES / name).read_text())
    trace = [(code, {"mon": int(level)}) for code, levels in case["dwells"] for level in levels]
    return trace, case["first"]


def test_trace_splits_into_swept_codes():
    trace, first = sweep_trace("monitor_sweep_rising.json")
    groups = dwells(trace, first)
    assert [code for code, _ in groups] == [10, 11, 12, 13]
    assert [len(levels) for _, levels in groups] == [22] * 4


def test_crossing_counts_sixteen_samples():
    trace, first = sweep_trace("monitor_sweep_rising.json")
    assert sweep_result(dwells(trace, first), 16, 3) == (1, 12, 8, 5)


def test_wrong_rules_give_other_results():
    groups = dwells(*sweep_trace("monitor_sweep_rising.json"))
    assert sweep_result(groups, 16, 3, strict=True) == (1, 13, 16, 8)
    assert sweep_result(groups, 8, 3) == (1, 11, 5, 0)
    assert sweep_result(groups, 16, 2) == (1, 13, 16, 7)


def test_falling_edge_is_no_crossing():
    trace, first = sweep_trace("monitor_sweep_rising.json")
    groups = [(10 + number, levels) for number, (_, levels) in enumerate(reversed(dwells(trace, first)))]
    assert sweep_result(groups, 16, 3) == (0, None, 0, 5)


def test_short_dwell_or_empty_trace_gives_none():
    trace, first = sweep_trace("monitor_sweep_rising.json")
    groups = dwells(trace, first)
    groups[-1] = (groups[-1][0], groups[-1][1][:18])
    assert sweep_result(groups, 16, 3) is None
    assert sweep_result(dwells([], first), 16, 3) is None


def test_garbled_trace_fails():
    trace, first = sweep_trace("monitor_sweep_rising.json")
    trace[30] = (trace[30][0], {"level": 1})
    with pytest.raises(KeyError):
        dwells(trace, first)
