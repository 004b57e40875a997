"""Block bench figure tests"""

import numpy as np
import pytest

from parade_tap import figures
from waves import PS, clock, pulse_train, time_axis

NS = 1e-9


# Phase detector and pump

def staircase(steady, first=3.2 * NS, period=312.5 * PS, cycles=24, tau=4.0):
    """VCTRL stepping once a cycle, a long first step and then an exponential approach to steady."""
    t = time_axis(first + (cycles + 1) * period, 1 * PS)
    v = np.full_like(t, 0.5)
    for i in range(cycles - 1):
        step = 5 * abs(steady) if i == 0 else steady + 0.5 * steady * np.exp(-(i - 1) / tau)
        v += step * (t >= first + (i + 1) * period)
    return t, v


@pytest.mark.parametrize("steady", [2e-5, -2e-5, 4e-5])
def test_charge_per_cycle_finds_the_steady_step(steady):
    t, v = staircase(steady)
    assert figures.charge_per_cycle(t, v, 3.2 * NS, 312.5 * PS, 24, 1) == pytest.approx(steady, rel=0.01)


def test_charge_per_cycle_rejects_short_input():
    t, v = staircase(2e-5)
    with pytest.raises(ValueError):
        figures.charge_per_cycle(t, v, 3.2 * NS, 312.5 * PS, 5, 1)
    with pytest.raises(ValueError):
        figures.charge_per_cycle(t, v, 3.2 * NS, 312.5 * PS, 40, 1)
    with pytest.raises(ValueError):
        figures.charge_per_cycle(t, v[:-1], 3.2 * NS, 312.5 * PS, 24, 1)


def test_zero_charge_offset():
    offsets = np.array([-2, -1, -0.5, 0, 0.5, 1, 2])
    assert figures.zero_charge_offset(offsets, 20e-18 * (offsets - 0.3)) == pytest.approx(0.3)
    assert figures.zero_charge_offset(offsets, 20e-18 * (offsets + 0.7)) == pytest.approx(-0.7)


@pytest.mark.parametrize("charges", [
    [-3, -2, -1, 1, 2, 3, 2],
    [3, 2, 1, -1, -2, -3, -4],
    [1, 2, 3, 4, 5, 6, 7],
    [-7, -6, -5, -4, -3, -2, -1],
    [-3, -2, -1, 1, 2, 3],
])
def test_zero_charge_offset_rejects_bad_sweeps(charges):
    with pytest.raises(ValueError):
        figures.zero_charge_offset([-2, -1, -0.5, 0, 0.5, 1, 2], np.array(charges) * 1e-18)


def test_charge_gain_over_the_sweep_and_near_zero():
    offsets = np.array([-2, -1, -0.5, 0, 0.5, 1, 2])
    charges = np.where(np.abs(offsets) <= 0.5, 10e-18 * offsets, 20e-18 * offsets - 5e-18 * np.sign(offsets))
    assert figures.charge_gain(offsets, 20e-18 * offsets) == pytest.approx(20e-18)
    assert figures.charge_gain(offsets, charges, within=0.5) == pytest.approx(10e-18)
    with pytest.raises(ValueError):
        figures.charge_gain(offsets, charges, within=0.1)


def test_arming():
    assert figures.arming_ok([300.0, 110.0, 112.0], [5.0, 5.0], 109.0)
    assert not figures.arming_ok([300.0, 250.0], [5.0], 109.0)
    assert not figures.arming_ok([300.0, 110.0], [5.0, 90.0], 109.0)
    assert not figures.arming_ok([300.0], [5.0], 109.0)


def test_edges_taken():
    fb = [(1.0, 0.5), (2.0, 0.5), (3.0, 0.5), (4.0, 0.5)]
    assert figures.edges_taken(fb, [(1.1, 0.3), (2.1, 0.3), (3.1, 0.3)], 1.5, 0.2) == (3, 3, True)
    assert figures.edges_taken(fb, [(1.1, 0.3), (2.1, 0.1), (3.1, 0.1)], 0.5, 0.2) == (1, 4, False)


@pytest.mark.parametrize("sign", [1, -1])
def test_current_mismatch_sign_and_place(sign):
    v = np.arange(0.35, 0.6401, 0.005)
    up = np.full(v.size, 30e-6)
    down = 30e-6 * (1 - sign * 0.02 * (v - 0.40) / 0.24)
    down[v > 0.645] = 1e-6
    found = figures.current_mismatch(v, up, v, -down, 0.40, 0.64)
    assert found["mismatch"] == pytest.approx(sign * 0.02 / (1 - sign * 0.01), rel=1e-3)
    assert found["at"] == pytest.approx(0.64, abs=1e-6)
    assert found["up"] == pytest.approx(30e-6)
    assert not found["collapsed"]


def test_current_mismatch_picks_the_larger_magnitude():
    v = np.arange(0.40, 0.6401, 0.01)
    down = np.full(v.size, 30e-6)
    down[2] = 30.3e-6
    down[-3] = 29.4e-6
    assert figures.current_mismatch(v, np.full(v.size, 30e-6), v, down, 0.40, 0.64)["at"] == pytest.approx(v[-3])
    down[2] = 29.4e-6
    down[-3] = 30.3e-6
    assert figures.current_mismatch(v, np.full(v.size, 30e-6), v, down, 0.40, 0.64)["at"] == pytest.approx(v[2])


def test_current_mismatch_flags_a_collapse_and_rejects_bad_input():
    v = np.arange(0.40, 0.6401, 0.01)
    up = np.full(v.size, 30e-6)
    up[-1] = 10e-6
    assert figures.current_mismatch(v, up, v, np.full(v.size, 30e-6), 0.40, 0.64)["collapsed"]
    with pytest.raises(ValueError):
        figures.current_mismatch(v, up[:-1], v, up, 0.40, 0.64)
    with pytest.raises(ValueError):
        figures.current_mismatch(v, up, v, up, 0.64, 0.40)


# Restorer and samplers

def restorer_wave(decisions, skews, period=400 * PS, vdd=0.7):
    t = time_axis(10 * period)
    starts = np.arange(200 * PS, 9.5 * period, period)
    rp = pulse_train(t, starts, starts + period / 2, high=0.3)
    ck = pulse_train(t, starts - period / 2, starts + 30 * PS, high=vdd)
    picks = np.resize(decisions, starts.size)
    q = pulse_train(t, starts + picks, starts + period / 2, high=vdd)
    qb = np.zeros_like(t)
    ref = pulse_train(t, starts + 40 * PS, starts + period / 2, high=vdd)
    fb = pulse_train(t, starts + 40 * PS + np.resize(skews, starts.size), starts + period / 2, high=vdd)
    return t, rp, 0.3 - rp, ck, q, qb, ref, fb


@pytest.mark.parametrize("skews, worst", [((1 * PS, -3 * PS), -3 * PS), ((-1 * PS, 3 * PS), 3 * PS)])
def test_restorer_timing_worst_in_both_orders(skews, worst):
    wave = restorer_wave((50 * PS, 60 * PS), skews)
    delay, skew = figures.restorer_timing(*wave, 0.7, 400 * PS)
    assert delay == pytest.approx(60 * PS, abs=0.05 * PS)
    assert skew == pytest.approx(worst, abs=0.05 * PS)


def test_restorer_timing_rejects_a_late_or_missing_decision():
    wave = list(restorer_wave((250 * PS,), (0.0,)))
    with pytest.raises(ValueError):
        figures.restorer_timing(*wave, 0.7, 400 * PS)
    wave = list(restorer_wave((50 * PS,), (0.0,)))
    wave[4] = np.zeros_like(wave[0])
    with pytest.raises(ValueError):
        figures.restorer_timing(*wave, 0.7, 400 * PS)


def sampler_wave(steps, times, period=1 * NS, vdd=0.7):
    """A clock low while evaluating from 1.25 periods on, and Q or QB rising a given time after each fall."""
    t = time_axis((len(steps) + 1.2) * period, 1 * PS)
    evaluate = (np.arange(len(steps)) + 1.25) * period
    clk = vdd - pulse_train(t, evaluate, evaluate + period / 2, high=vdd, ramp=5 * PS)
    q = np.zeros_like(t)
    qb = np.zeros_like(t)
    for k, (step, time) in enumerate(zip(steps, times)):
        edge = pulse_train(t, [evaluate[k] + time], [evaluate[k] + period / 2], high=vdd, ramp=5 * PS)
        if step > 0:
            q += edge
        else:
            qb += edge
    return t, clk, q, qb


def test_decision_times_known_answer():
    steps = [-1e-3, 1e-3, -10e-3]
    t, clk, q, qb = sampler_wave(steps, [40 * PS, 55 * PS, 30 * PS])
    times = figures.decision_times(t, clk, q, qb, 0.7, True, steps, 1 * NS)
    assert times == pytest.approx([40 * PS, 55 * PS, 30 * PS], abs=0.1 * PS)


def test_decision_times_catch_a_wrong_sign():
    t, clk, q, qb = sampler_wave([-1e-3, 1e-3], [40 * PS, 55 * PS])
    with pytest.raises(ValueError):
        figures.decision_times(t, clk, qb, q, 0.7, True, [-1e-3, 1e-3], 1 * NS)


def test_decision_times_catch_an_edge_after_reset():
    t, clk, q, qb = sampler_wave([-1e-3, 1e-3], [40 * PS, 55 * PS])
    q = q + pulse_train(t, [2.9 * NS], [2.95 * NS], high=0.7, ramp=5 * PS)
    with pytest.raises(ValueError):
        figures.decision_times(t, clk, q, qb, 0.7, True, [-1e-3, 1e-3], 1 * NS)


def test_decision_times_need_enough_clock_edges():
    t, clk, q, qb = sampler_wave([-1e-3, 1e-3], [40 * PS, 55 * PS])
    with pytest.raises(ValueError):
        figures.decision_times(t, clk, q, qb, 0.7, True, [-1e-3, 1e-3, 1e-3, -1e-3], 1 * NS)


# Interpolator

def test_code_delays_and_linearity():
    period = 312.5 * PS
    window = 4 * period
    start = 1 * NS
    codes = 5
    truth = np.array([100, 103, 106, 110, 112]) * PS
    references = start + np.arange(codes * 4) * period
    outputs = references + truth[np.arange(references.size) // 4]
    delays = figures.code_delays(outputs, references, codes, start, window, 2, period)
    assert delays == pytest.approx(truth, abs=0.01 * PS)
    steps, inl = figures.linearity(delays)
    assert steps == pytest.approx([3 * PS, 3 * PS, 4 * PS, 2 * PS], abs=0.01 * PS)
    assert inl == pytest.approx(1 * PS, abs=0.01 * PS)


def test_code_delays_reject_a_missing_output():
    references = 1 * NS + np.arange(8) * 312.5 * PS
    with pytest.raises(ValueError):
        figures.code_delays(references[:4] + 100 * PS, references, 2, 1 * NS, 4 * 312.5 * PS, 2, 312.5 * PS)


def test_linearity_sign_of_steps():
    steps, inl = figures.linearity([4.0, 2.0, 1.0, 0.0])
    assert steps == pytest.approx([-2.0, -1.0, -1.0])
    assert inl == pytest.approx(2.0 / 3.0)
    with pytest.raises(ValueError):
        figures.linearity([1.0])


# Input buffer and clock detector

def test_buffer_timing_known_answer():
    period = 312.5 * PS
    t = time_axis(4 * NS)
    first = 100 * PS
    ckin = clock(t, first, period, high=0.7)
    rises = np.arange(first, 4 * NS, period) + 20 * PS
    ck = pulse_train(t, rises, rises + period / 2, ramp=10 * PS, high=0.7)
    ckb = 0.7 - pulse_train(t, rises + 2 * PS, rises + period / 2 + 3 * PS, ramp=10 * PS, high=0.7)
    found = figures.buffer_timing(t, ckin, ck, ckb, 0.7, 1 * NS, 3 * NS)
    assert found["delay"] == pytest.approx(20 * PS, abs=0.05 * PS)
    assert found["skew_rise"] == pytest.approx(2 * PS, abs=0.05 * PS)
    assert found["skew_fall"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert found["edge"] == pytest.approx(6 * PS, abs=0.05 * PS)


def test_buffer_timing_rejects_a_dead_output():
    t = time_axis(4 * NS)
    ckin = clock(t, 100 * PS, 312.5 * PS, high=0.7)
    with pytest.raises(ValueError):
        figures.buffer_timing(t, ckin, np.zeros_like(t), np.zeros_like(t), 0.7, 1 * NS, 3 * NS)
    with pytest.raises(ValueError):
        figures.buffer_timing(t, ckin, ckin, ckin, 0.7, 5 * NS, 6 * NS)


def test_detector_response_known_answer():
    t = time_axis(12 * NS, 2 * PS)
    ck = clock(t, 200 * PS, 400 * PS, high=0.7, stop=5 * NS)
    loss = 0.05 + pulse_train(t, [7.2 * NS], [20 * NS], high=0.6)
    peak, delay = figures.detector_response(t, ck, loss, 0.7, 2 * NS)
    assert peak == pytest.approx(0.05)
    assert delay == pytest.approx(7.2 * NS - 4.8 * NS, abs=1 * PS)


def test_detector_response_without_a_rise():
    t = time_axis(12 * NS, 2 * PS)
    ck = clock(t, 200 * PS, 400 * PS, high=0.7, stop=5 * NS)
    peak, delay = figures.detector_response(t, ck, np.full_like(t, 0.05), 0.7, 2 * NS)
    assert delay == float("inf")
    with pytest.raises(ValueError):
        figures.detector_response(t, np.zeros_like(t), np.zeros_like(t), 0.7, 2 * NS)


# Ladder

def test_ladder_faults():
    limits = (0.66 / 0.70, 0.23 / 0.70, 0.005, 5e-6)
    assert figures.ladder_faults(0.66, 0.23, 3.3e-6, 0.70, *limits) == []
    assert len(figures.ladder_faults(0.64, 0.23, 3.3e-6, 0.70, *limits)) == 1
    assert "VREFLO" in figures.ladder_faults(0.66, 0.26, 3.3e-6, 0.70, *limits)[0]
    assert "current" in figures.ladder_faults(0.66, 0.23, 6e-6, 0.70, *limits)[0]
    assert figures.ladder_faults(0.66 * 1.05, 0.23 * 1.05, 3.3e-6, 0.735, *limits) == []
    with pytest.raises(ValueError):
        figures.ladder_faults(None, 0.23, 3.3e-6, 0.70, *limits)
