"""Lane code helpers and result tally of the logic bench"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "cocotb")]

from harness import lane_code, lane_vectors  # noqa: E402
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
