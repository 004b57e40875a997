"""Model bench tests"""

import hashlib
import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import Params  # noqa: E402
from model.search import control_table  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASE = ROOT / "tests/cases/model_params.json"


@dataclass
class Case:
    fin_hz: float
    vctrl: float = 0.0
    pden_delay_s: float = 0.0
    forced_band: int | None = None
    start_band: int = 0
    rate_change: tuple | None = None
    name: str = ""


@dataclass
class Result:
    name: str
    lock_time_s: float | None
    relock_time_s: float | None = None
    band: int = 0
    harmonic: bool = False
    cal_fail: bool = False
    locked: bool = True
    delay_s: float = 4e-10
    cycles: int = 100
    pden_rises: int = 1
    signature: str = ""


def signature(number):
    return hashlib.sha256(str(number).encode()).hexdigest()


def results_for(cases, **changes):
    """Every case locked at 1 us, each with its own trajectory, with some fields changed."""
    results = [Result(case.name, 1e-6, 0.5e-6 if case.rate_change else None, signature=signature(number))
               for number, case in enumerate(cases)]
    for name, fields in changes.items():
        index = next(k for k, case in enumerate(cases) if case.name == name)
        for key, value in fields.items():
            setattr(results[index], key, value)
    return results


def test_start_cases_cover_the_space():
    cases = bench.start_cases(0.7, Case)
    assert len({case.name for case in cases}) == len(cases)
    frequencies = {case.fin_hz for case in cases}
    assert len(frequencies) == 9 and {min(frequencies), max(frequencies)} == {2.4e9, 3.2e9}
    assert {case.vctrl for case in cases} == {0.0, 0.35, 0.7}
    assert {round(case.pden_delay_s * case.fin_hz, 6) for case in cases} == {0.0, 0.25, 0.5, 0.75}
    assert all(0 <= case.pden_delay_s * case.fin_hz < 1 for case in cases)

    # Every band forced at every frequency, and the search's own starts besides
    forced = {(case.fin_hz, case.forced_band) for case in cases if case.forced_band is not None}
    assert forced == {(fin, band) for fin in frequencies for band in range(4)}
    searched = [case for case in cases if case.forced_band is None and not case.rate_change]
    assert {case.fin_hz for case in searched if not case.start_band} == frequencies
    started = {(case.fin_hz, case.start_band) for case in searched if case.start_band}
    assert started == {(fin, band) for fin in frequencies for band in range(1, 4)}
    assert not any(case.start_band and case.forced_band is not None for case in cases)
    assert sum(case.rate_change is not None for case in cases) == 6


def test_distinct_cases_count_once():
    cases = bench.start_cases(0.7, Case)[:4]
    results = results_for(cases)
    results[2].signature = results[0].signature
    figures, notes = bench.start_figures(cases, results)
    assert figures["start_cases"] == 3
    assert notes[0] == "4 start cases ran, 3 of them distinct"
    assert f"same trajectory: {cases[0].name}, {cases[2].name}" in notes


def test_cases_that_differ_count_apart():
    cases = bench.start_cases(0.7, Case)[:4]
    assert bench.start_figures(cases, results_for(cases))[0]["start_cases"] == 4
    results = results_for(cases)
    for result in results:
        result.signature = results[0].signature
    assert bench.start_figures(cases, results)[0]["start_cases"] == 1


@pytest.mark.parametrize("value", [None, "", "abc", signature(1)[:-1], signature(1).upper(), 42])
def test_a_missing_or_garbled_signature_fails(value):
    cases = bench.start_cases(0.7, Case)
    results = results_for(cases, **{cases[5].name: {"signature": value}})
    with pytest.raises(ValueError, match="signature"):
        bench.start_figures(cases, results)


@pytest.mark.parametrize("slow", [0, -1], ids=["first case slowest", "last case slowest"])
def test_worst_lock_time(slow):
    cases = bench.start_cases(0.7, Case)
    results = results_for(cases, **{cases[slow].name: {"lock_time_s": 1.7e-6}})
    figures, notes = bench.start_figures(cases, results)
    assert figures["lock_time_us"] == pytest.approx(1.7)
    assert figures["start_cases"] == len(cases)
    assert figures["harmonic_locks"] == 0
    assert not any("never" in note for note in notes)


def test_harmonic_locks_are_counted():
    cases = bench.start_cases(0.7, Case)
    results = results_for(cases, **{cases[3].name: {"harmonic": True}, cases[-2].name: {"harmonic": True}})
    assert bench.start_figures(cases, results)[0]["harmonic_locks"] == 2


def test_a_search_start_that_never_locks_leaves_no_lock_time():
    cases = bench.start_cases(0.7, Case)
    unlocked = next(case.name for case in cases if case.forced_band is None)
    figures, notes = bench.start_figures(cases, results_for(
        cases, **{unlocked: {"lock_time_s": None, "locked": False}}))
    assert "lock_time_us" not in figures
    assert any(unlocked in note for note in notes)


def test_a_forced_band_may_end_in_cal_fail():
    cases = bench.start_cases(0.7, Case)
    forced = [case.name for case in cases if case.forced_band is not None]
    changes = {name: {"lock_time_s": None, "locked": False, "cal_fail": True} for name in forced[:5]}
    figures, notes = bench.start_figures(cases, results_for(cases, **changes))
    assert figures["lock_time_us"] == pytest.approx(1.0)
    assert f"forced bands: {len(forced) - 5} of {len(forced)} locked, 5 ended in CAL_FAIL" in notes


def test_a_hanging_forced_band_leaves_no_lock_time():
    cases = bench.start_cases(0.7, Case)
    forced = next(case.name for case in cases if case.forced_band is not None)
    figures, notes = bench.start_figures(cases, results_for(
        cases, **{forced: {"lock_time_s": None, "cal_fail": False, "locked": False}}))
    assert "lock_time_us" not in figures
    assert any(forced in note for note in notes)


def test_a_rate_change_that_never_relocks_leaves_no_lock_time():
    cases = bench.start_cases(0.7, Case)
    changed = next(case.name for case in cases if case.rate_change)
    figures, notes = bench.start_figures(cases, results_for(cases, **{changed: {"relock_time_s": None}}))
    assert "lock_time_us" not in figures
    assert any(changed in note for note in notes)


def test_missing_result_fails():
    cases = bench.start_cases(0.7, Case)
    with pytest.raises(ValueError):
        bench.start_figures(cases, results_for(cases)[:-1])


def test_repeated_result_fails():
    cases = bench.start_cases(0.7, Case)
    results = results_for(cases)
    results[-1] = results[0]
    with pytest.raises(ValueError):
        bench.start_figures(cases, results)


def test_bandwidth_figures_of_the_case():
    figures, failures = bench.bandwidth_figures(Params.from_json(CASE.read_text()), control_table())
    assert not failures
    assert 50 < figures["bw_min_mhz"] < figures["bw_max_mhz"] < 70


def test_bandwidth_figures_left_out_when_a_frequency_fails():
    params = Params.from_json(CASE.read_text())
    params.vref_sr_v = params.vref_hi_v
    params.vref_lo_v = 0.45
    figures, failures = bench.bandwidth_figures(params, control_table())
    assert figures is None and failures


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        bench.environment()
