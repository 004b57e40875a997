"""Unknown-output count of the reset bench"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_bench)


def count(name):
    return reset_bench.count_unknowns((CASES / name).read_text())


def test_clean_log_has_none():
    assert count("reset_clean.log") == (0, [])


def test_unknown_bit_counts():
    assert count("reset_lock_unknown.log") == (1, [("lock", 0)])


def test_x_and_z_both_count():
    assert count("reset_weight_unknown.log") == (2, [("weight", 1), ("weight", 4)])


def test_bit_unknown_in_two_phases_counts_once():
    text = (CASES / "reset_lock_unknown.log").read_text().replace("output restart lock 0", "output restart lock z")
    assert reset_bench.count_unknowns(text) == (1, [("lock", 0)])


@pytest.mark.parametrize("name", ["reset_missing_output.log", "reset_garbled.log", "reset_unfinished.log"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        count(name)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        reset_bench.count_unknowns("")


def test_wrong_width_fails():
    text = (CASES / "reset_clean.log").read_text().replace("output run icp 10", "output run icp 010")
    with pytest.raises(ValueError):
        reset_bench.count_unknowns(text)
