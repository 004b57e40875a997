"""Monitor measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

from parade_tap import interp

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import monitor  # noqa: E402

PS = 1e-12
PERIOD = 400 * PS
VDD = 0.7


# Sweep rule

def test_sweep_crossing_after_a_low_count():
    assert interp.sweep_crossing([0, 0, 3, 9, 16, 16], 16) == 3


def test_sweep_crossing_counts_exactly_half_as_high():
    assert interp.sweep_crossing([7, 8], 16) == 1
    assert interp.sweep_crossing([7, 7], 16) is None


def test_sweep_crossing_needs_a_low_code_first():
    assert interp.sweep_crossing([16, 16, 0, 0, 16], 16) == 4
    assert interp.sweep_crossing([16, 16, 16], 16) is None


def test_sweep_crossing_ignores_a_falling_count():
    assert interp.sweep_crossing([16, 0, 0], 16) is None


@pytest.mark.parametrize("counts", [[0, 17], [-1, 16], [0, 8.5], [0, True], [0, "16"]])
def test_sweep_crossing_rejects_bad_counts(counts):
    with pytest.raises(ValueError):
        interp.sweep_crossing(counts, 16)


# Crossing from the edges

def test_waveform_crossing_interpolates():
    assert interp.waveform_crossing([-5 * PS, -1 * PS, 3 * PS, 7 * PS]) == pytest.approx(1.25)


def test_waveform_crossing_at_an_exact_zero():
    assert interp.waveform_crossing([-2 * PS, 0.0, 2 * PS]) == pytest.approx(1.0)


def test_waveform_crossing_of_a_falling_offset_is_none():
    assert interp.waveform_crossing([3 * PS, 1 * PS, -1 * PS]) is None


def test_waveform_crossing_rejects_garbled_offsets():
    with pytest.raises(ValueError):
        interp.waveform_crossing([-1 * PS, np.nan, 1 * PS])
    with pytest.raises(ValueError):
        interp.waveform_crossing([1 * PS])


def test_signed_offsets_take_the_nearest_reference():
    references = np.arange(4) * PERIOD
    edges = np.array([390, 405, 1190]) * PS
    assert interp.signed_offsets(edges, references, PERIOD) == pytest.approx(np.array([-10, 5, -10]) * PS)


def test_signed_offsets_reject_an_edge_far_from_every_reference():
    with pytest.raises(ValueError, match="half a period"):
        interp.signed_offsets([3 * PERIOD], [0.0, PERIOD], PERIOD)


# Sampler decisions

def sampler_wave(decisions, undecided=None):
    """Clock rising a tenth into every period, and Q set to the decision a quarter into it."""
    t = np.arange(0, (len(decisions) + 1) * PERIOD, PS)
    phase = np.mod(t, PERIOD)
    clock = np.where((phase >= PERIOD / 10) & (phase < 0.6 * PERIOD), VDD, 0.0)
    q = np.zeros_like(t)
    for k, decision in enumerate(decisions):
        q[t >= k * PERIOD + PERIOD / 4] = VDD * decision
    qb = VDD - q
    if undecided is not None:
        inside = (t >= undecided * PERIOD + PERIOD / 4) & (t < (undecided + 1) * PERIOD + PERIOD / 4)
        q[inside] = qb[inside] = VDD / 2 + 0.05
    return t, clock, q, qb


def test_sampler_levels_read_each_decision():
    decisions = [0, 1, 1, 0, 1]
    t, clock, q, qb = sampler_wave(decisions)
    assert interp.sampler_levels(t, clock, q, qb, VDD, -PS, 4.5 * PERIOD) == decisions


def test_sampler_levels_swap_with_q_and_qb():
    t, clock, q, qb = sampler_wave([1, 1, 0])
    assert interp.sampler_levels(t, clock, qb, q, VDD, -PS, 2.5 * PERIOD) == [0, 0, 1]


def test_sampler_levels_reject_an_unresolved_decision():
    t, clock, q, qb = sampler_wave([1, 0, 1], undecided=1)
    with pytest.raises(ValueError, match="unresolved"):
        interp.sampler_levels(t, clock, q, qb, VDD, -PS, 2.5 * PERIOD)


def test_sampler_levels_need_the_following_edge():
    t, clock, q, qb = sampler_wave([1, 0])
    with pytest.raises(ValueError, match="following"):
        interp.sampler_levels(t, clock, q, qb, VDD, -PS, t[-1])


# Count of a code

@pytest.mark.parametrize("levels, count, agree", [
    ([1, 1], 16, True),
    ([0, 0], 0, True),
    ([0, 1], 8, False),
    ([1, 0, 0, 0], 4, False),
])
def test_code_count_scales_to_the_samples(levels, count, agree):
    assert interp.code_count(levels, 16) == (count, agree)


@pytest.mark.parametrize("levels", [[], [1, 2], [0.5, 1]])
def test_code_count_rejects_bad_decisions(levels):
    with pytest.raises(ValueError):
        interp.code_count(levels, 16)


# Sweep in parts

def test_sweep_runs_are_a_hold_apart_from_the_first_switch():
    print("planning a sweep run of four codes", flush=True)
    switches, schedule = monitor.schedule_of([60, 61, 62, 63], PERIOD)
    hold = (monitor.SETTLE_PERIODS + monitor.DECISIONS) * PERIOD
    first = monitor.lockpoint.FIRST_EDGE + monitor.START_PERIODS * PERIOD + PERIOD / 4
    assert switches == pytest.approx([first + k * hold for k in range(5)])
    assert schedule == [(0.0, 60)] + list(zip(switches[1:4], [61, 62, 63]))


def test_covered_when_both_crossings_lie_below_the_last_code():
    counts = [0, 0, 0, 16, 16, 16, 16, 16, 16, 16]
    offsets = (np.arange(10) - 5.4) * 3 * PS
    assert monitor.covered(counts, offsets, 16, 16)


@pytest.mark.parametrize("counts, crossing", [
    ([0] * 10, 5.4),
    ([0, 0, 0, 16, 16, 16, 16, 16, 16, 16], 9.0),
    ([0, 0, 0, 16, 16, 16, 16, 16, 16, 16], 12.0),
])
def test_not_covered_without_a_crossing_or_the_code_above_it(counts, crossing):
    offsets = (np.arange(10) - crossing) * 3 * PS
    assert not monitor.covered(counts, offsets, 16, 16)


@pytest.mark.parametrize("crossing, enough", [(5.95, True), (7.15, True), (7.9, True), (8.0, False)])
def test_first_run_holds_the_recorded_crossings(crossing, enough):
    print(f"waveform crossing {crossing} codes above the first of {monitor.FIRST_CODES} codes", flush=True)
    codes = monitor.FIRST_CODES
    counts = [0 if k < crossing - 1 else 16 for k in range(codes)]
    offsets = (np.arange(codes) - crossing) * 3 * PS
    assert monitor.covered(counts, offsets, 16, 16) is enough


def test_covered_once_every_code_has_run():
    assert monitor.covered([0] * 16, -np.ones(16) * PS, 16, 16)


def test_covered_rejects_garbled_input():
    with pytest.raises(ValueError):
        monitor.covered([0, 16], [-PS], 16, 16)
    with pytest.raises(ValueError):
        monitor.covered([0, 17, 16], [-PS, PS, 2 * PS], 16, 16)
