"""Model bench tests"""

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
    armed: str = "fb"
    phase_s: float = 0.0
    band: int | None = None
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


def results_for(cases, **changes):
    results = [Result(case.name, 1e-6, 0.5e-6 if case.rate_change else None) for case in cases]
    for name, fields in changes.items():
        index = next(k for k, case in enumerate(cases) if case.name == name)
        for key, value in fields.items():
            setattr(results[index], key, value)
    return results


def test_start_cases_cover_the_space():
    cases = bench.start_cases(0.7, Case)
    assert len(cases) >= 48
    assert len({case.name for case in cases}) == len(cases)
    assert {min(case.fin_hz for case in cases), max(case.fin_hz for case in cases)} == {2.4e9, 3.2e9}
    assert {case.vctrl for case in cases} >= {0.0, 0.7}
    assert {case.armed for case in cases} == {"fb", "ref"}
    assert len({case.phase_s * case.fin_hz for case in cases}) >= 3
    assert sum(case.band == 3 for case in cases) >= 2
    assert sum(case.rate_change is not None for case in cases) >= 2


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


def test_a_case_that_never_locks_leaves_no_lock_time():
    cases = bench.start_cases(0.7, Case)
    unlocked = next(case.name for case in cases if case.armed == "fb" and case.band is None)
    figures, notes = bench.start_figures(cases, results_for(cases, **{unlocked: {"lock_time_s": None}}))
    assert "lock_time_us" not in figures
    assert unlocked in notes[0]


def test_ref_armed_starts_are_counted_apart():
    cases = bench.start_cases(0.7, Case)
    faulty = [case.name for case in cases if case.armed == "ref"]
    changes = {name: {"lock_time_s": None, "cal_fail": True, "locked": False} for name in faulty}
    changes[faulty[0]] = {"lock_time_s": 5e-6}
    figures, notes = bench.start_figures(cases, results_for(cases, **changes))
    assert figures["lock_time_us"] == pytest.approx(1.0)
    assert figures["start_cases"] == len(cases)
    assert f"{len(faulty) - 1} of {len(faulty)} ended in CAL_FAIL" in notes[0]


def test_hanging_ref_armed_start_leaves_no_lock_time():
    cases = bench.start_cases(0.7, Case)
    faulty = next(case.name for case in cases if case.armed == "ref")
    figures, notes = bench.start_figures(cases, results_for(
        cases, **{faulty: {"lock_time_s": None, "cal_fail": False, "locked": False}}))
    assert "lock_time_us" not in figures
    assert faulty in notes[0]


def test_missing_result_fails():
    cases = bench.start_cases(0.7, Case)
    with pytest.raises(ValueError):
        bench.start_figures(cases, results_for(cases)[:-1])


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
