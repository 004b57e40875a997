"""Block bench figure tests"""

import numpy as np
import pytest

from parade_tap import figures
from waves import PS, clock, pulse_train, time_axis

NS = 1e-9


# Samplers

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
