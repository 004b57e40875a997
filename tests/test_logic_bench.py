"""Lane code helpers and result tally of the logic bench"""

import dataclasses
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "cocotb")]

from harness import band_start, decision_cycle, dwells, lane_code, lane_vectors, sweep_result  # noqa: E402
from model.params import Params  # noqa: E402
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


# Rail decisions after lock

def flags_of(levels):
    """Driven flags of one cycle a character: h for RAILHI, l for RAILLO, b for both, . for neither."""
    return [(0, {"hl": 4, "railhi": int(level in "hb"), "raillo": int(level in "lb")}) for level in levels]


def test_held_flag_decides_three_cycles_after_its_fourth_check():
    # Cycle 5 is the first of four RAILLO checks, so the outputs show it in cycle 8 + 3
    assert decision_cycle(flags_of("....llllll"), ("raillo",), 1, 4) == 11


def test_broken_runs_do_not_count():
    assert decision_cycle(flags_of("lll.ll.lll.l"), ("raillo",), 1, 4) is None
    assert decision_cycle(flags_of("lll.llll"), ("raillo",), 1, 4) == 11


def test_run_is_looked_for_from_the_first_cycle_given():
    assert decision_cycle(flags_of("llll.llll"), ("raillo",), 2, 4) == 12


def test_only_the_named_flags_count():
    levels = flags_of("hhllhh.hhhh")
    assert decision_cycle(levels, ("raillo",), 1, 4) is None
    assert decision_cycle(levels, ("railhi",), 1, 4) == 14
    assert decision_cycle(levels, ("railhi", "raillo"), 1, 4) == 7
    assert decision_cycle(flags_of("llhh"), ("railhi", "raillo"), 1, 4) == decision_cycle(
        flags_of("hhll"), ("railhi", "raillo"), 1, 4) == 7


def test_count_sets_the_cycle():
    assert decision_cycle(flags_of("bbbbbbbb"), ("railhi",), 1, 1) == 4
    assert decision_cycle(flags_of("bbbbbbbb"), ("railhi",), 1, 8) == 11


def test_missing_flag_fails():
    with pytest.raises(KeyError):
        decision_cycle([(0, {"railhi": 1})] * 4, ("raillo",), 1, 4)


def model_params():
    return Params.from_json((CASES / "model_params.json").read_text())


def test_band_start_prefers_a_search_from_band_0():
    # The search accepts band 0 at 2.4 GHz with VCTRL 55 mV above VREFSR; bands 1 and 2 need START_BAND
    params = model_params()
    assert band_start(params, 0) == (2.4e9, 0)
    assert band_start(params, 1) == (2.4e9, 1)
    assert band_start(params, 2) == (2.4e9, 2)


def test_band_start_keeps_a_comparator_offset_inside_the_window():
    # Band 3 locks within 20 mV of VREFHI wherever it locks, and band 0 at 2.4 GHz is 15 mV above a higher VREFSR
    params = model_params()
    assert band_start(params, 3) == (None, None)
    assert band_start(dataclasses.replace(params, vref_sr_v=0.57), 0) == (2.5e9, 0)
