"""Model figure tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "tests"))

from model import figures  # noqa: E402
from model.figures import agreement_pct, model_bandwidth, response_bandwidth, step_response  # noqa: E402
from model.params import Params  # noqa: E402
from test_model_loop import SLOPE, linear_params  # noqa: E402

CASE = ROOT / "tests/cases/model_params.json"
PS = 1e-12
FIN = 2.4e9
STEP = 30


def synthetic(peak=4 * PS, ratio=0.8, static=0.0, periods=60):
    errors = np.full(periods, static)
    errors[STEP] = static - 1 / FIN / 16
    errors[STEP + 1:] += peak * ratio ** np.arange(periods - STEP - 1)
    return errors


# Bandwidth

@pytest.mark.parametrize("current", [20e-6, 40e-6])
@pytest.mark.parametrize("fin", [2.4e9, 3.2e9])
def test_bandwidth_to_first_order(current, fin):
    figures = model_bandwidth(linear_params(current=current), fin)
    assert figures["band"] == 0
    # The fit reads -ln(1 - a) for a, 5 % high at a = 0.1
    assert figures["bandwidth_hz"] == pytest.approx(current * SLOPE / (2 * math.pi * 1e-12), rel=0.08)


def test_response_bandwidth_of_a_known_decay():
    bandwidth = response_bandwidth(synthetic(ratio=0.9), FIN, STEP)
    assert bandwidth == pytest.approx(FIN * -math.log(0.9) / (2 * math.pi), rel=1e-6)


def test_falling_response_fails():
    with pytest.raises(ValueError, match="fell"):
        response_bandwidth(synthetic(peak=-4 * PS), FIN, STEP)


def test_short_settling_fails():
    with pytest.raises(ValueError, match="before the step"):
        response_bandwidth(synthetic(), FIN, 10)


def test_step_response_of_the_case():
    params = Params.from_json(CASE.read_text())
    errors = step_response(params, FIN, 0, 2, 0.70, 5, 300, 400)
    assert errors.size == 400
    assert abs(errors[299]) < 2 * PS
    assert errors[300] == pytest.approx(errors[299] - 1 / FIN / 16, abs=0.5 * PS)
    assert np.max(errors[301:]) > errors[299] + 1 * PS


# Agreement

def test_agreement_of_a_scaled_response():
    measured = synthetic()
    modelled = synthetic(peak=3.6 * PS)
    assert agreement_pct(measured, modelled, STEP) == pytest.approx(10, abs=1e-6)


def test_agreement_ignores_static_errors():
    assert agreement_pct(synthetic(static=1 * PS), synthetic(peak=3.6 * PS, static=-0.5 * PS), STEP) == \
        pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.2 * PS, -0.6 * PS), (-0.6 * PS, 0.2 * PS)])
def test_agreement_takes_the_largest_difference(early, late):
    measured = synthetic()
    modelled = measured.copy()
    modelled[STEP + 2] += early
    modelled[STEP + 10] += late
    assert agreement_pct(measured, modelled, STEP) == pytest.approx(15, abs=1e-6)


def test_agreement_is_over_the_measured_peak():
    assert agreement_pct(synthetic(peak=8 * PS), synthetic(peak=6 * PS), STEP) == pytest.approx(25, abs=1e-6)
    assert agreement_pct(synthetic(peak=6 * PS), synthetic(peak=8 * PS), STEP) == pytest.approx(100 / 3, abs=1e-6)


def test_agreement_rejects_bad_input():
    with pytest.raises(ValueError, match="periods"):
        agreement_pct(synthetic(), synthetic()[:-1], STEP)
    garbled = synthetic()
    garbled[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        agreement_pct(synthetic(), garbled, STEP)
    with pytest.raises(ValueError, match="flat"):
        agreement_pct(np.zeros(60), synthetic(), STEP)


# Loops too fast for a decay fit

def test_sampled_bandwidth_matches_the_decay_for_a_slow_loop():
    fin = 3.2e9
    for ratio in (0.95, 0.83, 0.7):
        decay = -np.log(ratio) * fin / (2 * np.pi)
        assert figures.sampled_bandwidth(ratio, fin) == pytest.approx(decay, rel=0.06)
    assert figures.sampled_bandwidth(0.83, fin) < figures.sampled_bandwidth(0.5, fin)


def test_sampled_bandwidth_of_an_overshooting_loop_is_half_the_reference():
    assert figures.sampled_bandwidth(-0.4, 3.2e9) == pytest.approx(1.6e9)
    assert figures.sampled_bandwidth(0.0, 2.4e9) == pytest.approx(1.2e9)
    with pytest.raises(ValueError):
        figures.sampled_bandwidth(1.0, 2.4e9)
    with pytest.raises(ValueError):
        figures.sampled_bandwidth(-1.2, 2.4e9)


def test_decay_ratio_keeps_the_sign():
    response = 1e-12 * (-0.4) ** np.arange(8)
    assert figures.decay_ratio(response, 1e-16) == pytest.approx(-0.4)
    assert figures.decay_ratio(1e-12 * 0.5 ** np.arange(8), 1e-16) == pytest.approx(0.5)
    assert figures.decay_ratio([1e-12, 1e-20], 1e-15) is None


def test_response_bandwidth_of_an_overshooting_loop():
    before = np.zeros(30)
    after = 3e-12 * (-0.4) ** np.arange(20)
    errors = np.concatenate([before, [0.0], after])
    assert figures.response_bandwidth(errors, 3.2e9, 30) == pytest.approx(1.6e9)


# Start case signatures

def trajectory(cycles=20, pden_from=5, vctrl=0.55, changes=None):
    """Rows of a start case that presets, then pumps VCTRL down by 1 mV a cycle, with some cycles changed."""
    changes = changes or {}
    rows = []
    for cycle in range(cycles):
        pden = int(cycle >= pden_from)
        level = vctrl - 1e-3 * max(cycle - pden_from, 0)
        row = dict(fin_hz=2.4e9, band=0, icp=2, preset=1 - pden, pden=pden, lock=0, cal_fail=0, vctrl=level,
                   vreg=level - 0.22, delay=380e-12 + 1e-12 * cycle)
        row.update(changes.get(cycle, {}))
        rows.append(tuple(row[name] for name in figures.SIGNATURE_FIELDS))
    return rows


def test_same_trajectory_gives_the_same_signature():
    assert figures.case_signature(trajectory()) == figures.case_signature(trajectory())
    assert len(figures.case_signature(trajectory())) == 64


def test_cycles_before_pden_do_not_count():
    start = {cycle: {"vctrl": 0.1 * cycle, "vreg": 0.05 * cycle} for cycle in range(5)}
    assert figures.case_signature(trajectory(changes=start)) == figures.case_signature(trajectory())


def test_a_difference_below_the_resolution_does_not_count():
    changes = {12: {"vctrl": 0.55 - 7e-3 + 0.2e-6, "delay": 392e-12 + 0.2e-15}}
    assert figures.case_signature(trajectory(changes=changes)) == figures.case_signature(trajectory())


@pytest.mark.parametrize("field, value", [
    ("vctrl", 0.55 - 7e-3 + 2e-6), ("vreg", 0.33), ("delay", 392e-12 + 3e-15), ("delay", math.nan),
    ("band", 1), ("icp", 3), ("lock", 1), ("cal_fail", 1), ("fin_hz", 3.2e9),
])
def test_a_difference_in_any_field_counts(field, value):
    changed = trajectory(changes={12: {field: value}})
    assert figures.case_signature(changed) != figures.case_signature(trajectory())


def test_a_pden_rise_one_cycle_later_counts():
    assert figures.case_signature(trajectory(pden_from=6)) != figures.case_signature(trajectory())


def test_a_run_without_pden_is_taken_whole():
    quiet = trajectory(pden_from=99)
    other = trajectory(pden_from=99, changes={0: {"vctrl": 0.2}})
    assert figures.case_signature(quiet) != figures.case_signature(other)


@pytest.mark.parametrize("rows", [
    [],
    None,
    "not rows",
    [(2.4e9, 0, 2, 1, 0, 0, 0, 0.55, 0.33)],
    [(2.4e9, 0, 2, 1, 0, 0, 0, "0.55", 0.33, 380e-12)],
    [(2.4e9, 0, 2, 1, 0, 0, 0, math.nan, 0.33, 380e-12)],
    [(2.4e9, None, 2, 1, 0, 0, 0, 0.55, 0.33, 380e-12)],
], ids=["empty", "none", "text", "short row", "text field", "nan vctrl", "missing band"])
def test_a_missing_or_garbled_trajectory_fails(rows):
    with pytest.raises(ValueError):
        figures.case_signature(rows)
