"""Waveform measurement tests"""

import math

import numpy as np
import pytest

from parade_tap import measure

PS = 1e-12
PERIOD = 400 * PS


# Crossings

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([1.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([3.75])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([1.25, 3.75])


def test_crossings_of_a_clock():
    t = np.linspace(0, 1e-9, 2001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 3e9 * t)
    rises = measure.crossings(t, v, 0.35)
    falls = measure.crossings(t, v, 0.35, "fall")
    assert np.diff(rises) == pytest.approx([1 / 3e9], rel=1e-4)
    assert falls[0] == pytest.approx(0.5 / 3e9, rel=1e-4)
    assert rises[0] == pytest.approx(1 / 3e9, rel=1e-4)


def test_crossings_without_an_edge():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(t, np.array([0.1, 0.2, 0.3]), 0.5).size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    (None, [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], ["a", "b", "c"], "rise"),
])
def test_crossings_rejects_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


def test_diff_crossings_follow_the_true_signal():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    p = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    n = np.array([0.8, 0.8, 0.0, 0.0, 0.8])

    # The pair crosses where 1.8 s - 0.8 = 0 on each ramp
    assert measure.diff_crossings(t, p, n) == pytest.approx([1 + 0.8 / 1.8])
    assert measure.diff_crossings(t, p, n, "fall") == pytest.approx([4 - 0.8 / 1.8])
    assert measure.diff_crossings(t, n, p) == pytest.approx([4 - 0.8 / 1.8])


def test_diff_crossings_rejects_unequal_pair():
    with pytest.raises(ValueError):
        measure.diff_crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], [1.0, 0.0])


# Delay errors

def test_delay_errors_sign():
    p0 = np.arange(10) * PERIOD
    late = measure.delay_errors(p0, p0[:-1] + PERIOD + 3 * PS, PERIOD)
    early = measure.delay_errors(p0, p0[:-1] + PERIOD - 5 * PS, PERIOD)
    assert late == pytest.approx(np.full(9, 3 * PS))
    assert early == pytest.approx(np.full(9, -5 * PS))


def test_delay_errors_pick_the_nearest_edge():
    p0 = np.array([0.0, 1.0, 2.0])
    assert measure.delay_errors(p0, [0.4, 1.6], 1.0) == pytest.approx([0.4, -0.4])


def test_delay_errors_tie_goes_to_the_later_edge():
    p0 = np.array([0.0, 1.0, 2.0])
    assert measure.delay_errors(p0, [0.5, 1.5], 1.0) == pytest.approx([-0.5, -0.5])


def test_delay_errors_follow_a_changing_delay():
    p0 = np.arange(6) * PERIOD
    errors = np.array([40, -20, 10, -5, 2]) * PS
    assert measure.delay_errors(p0, p0[1:] + errors, PERIOD) == pytest.approx(errors)


@pytest.mark.parametrize("p0, p8", [
    ([0.0, 1.0], [1.7]),
    ([1.0, 2.0], [0.3]),
    ([], [0.5]),
    ([0.0, 1.0], []),
    ([0.0, 1.0], [math.nan]),
    ([1.0, 0.0], [0.5]),
    (None, [0.5]),
])
def test_delay_errors_rejects_bad_input(p0, p8):
    with pytest.raises(ValueError):
        measure.delay_errors(p0, p8, 1.0)


def test_delay_errors_rejects_bad_period():
    with pytest.raises(ValueError):
        measure.delay_errors([0.0, 1.0], [1.0], 0.0)


# Settling

def locking(final, count=40):
    errors = 30 * PS * 0.7 ** np.arange(count)
    return errors + final


def test_settled_after_lock():
    assert measure.settled(locking(1 * PS))
    assert measure.settled(locking(-1 * PS))


def test_settled_catches_static_error():
    assert not measure.settled(locking(6 * PS, count=60))
    assert not measure.settled(locking(-6 * PS, count=60))


@pytest.mark.parametrize("position", [-20, -1])
def test_settled_catches_one_outlier(position):
    errors = locking(0, count=60)
    errors[position] = 5.5 * PS
    assert not measure.settled(errors, spread=10 * PS)


def test_settled_catches_spread():
    errors = np.concatenate([locking(0), np.tile([0, 1.5 * PS], 10)])
    assert not measure.settled(errors)
    assert measure.settled(errors, spread=2 * PS)


def test_settled_looks_at_the_window_only():
    errors = np.concatenate([[20 * PS], np.zeros(20)])
    assert measure.settled(errors, window=20)
    assert not measure.settled(errors, window=21)


def test_settled_needs_a_full_window():
    assert not measure.settled(np.zeros(19), window=20)


@pytest.mark.parametrize("errors", [None, [], [0.0, math.nan] * 20])
def test_settled_rejects_bad_input(errors):
    with pytest.raises(ValueError):
        measure.settled(errors)


@pytest.mark.parametrize("window", [0, 2.5, None, "20", True])
def test_settled_rejects_bad_window(window):
    with pytest.raises(ValueError):
        measure.settled(np.zeros(30), window=window)


def test_static_error_is_signed_mean():
    assert measure.static_error(locking(2 * PS, count=80)) == pytest.approx(2 * PS, abs=1e-15)
    assert measure.static_error(locking(-2 * PS, count=80)) == pytest.approx(-2 * PS, abs=1e-15)
    errors = np.concatenate([[100 * PS], np.tile([1 * PS, 3 * PS], 10)])
    assert measure.static_error(errors) == pytest.approx(2 * PS)
    assert measure.static_error(errors, window=21) == pytest.approx(140 * PS / 21)


@pytest.mark.parametrize("errors", [None, np.zeros(19), [math.nan] * 20])
def test_static_error_rejects_bad_input(errors):
    with pytest.raises(ValueError):
        measure.static_error(errors)


# Tap spacing

def taps(offsets_ps):
    return 100 * PS + np.arange(9) * PERIOD / 8 + np.asarray(offsets_ps) * PS


def test_spacing_errors_of_ideal_taps():
    assert measure.spacing_errors(taps(np.zeros(9)), PERIOD) == pytest.approx(np.zeros(8), abs=1e-18)


def test_spacing_errors_sign():
    errors = measure.spacing_errors(taps([0, 0, 0, 3, 0, 0, 0, 0, 0]), PERIOD)
    assert errors / PS == pytest.approx([0, 0, 3, -3, 0, 0, 0, 0], abs=1e-6)


def test_spacing_errors_use_an_eighth_of_the_period():
    assert measure.spacing_errors(taps(np.zeros(9)), 2 * PERIOD) / PS == pytest.approx(
        np.full(8, -50), abs=1e-6
    )


@pytest.mark.parametrize("offsets, worst", [
    ([0, 4, 1, 1, 1, 1, 1, 1, 1], 4),
    ([0, 0, 0, 0, 0, 0, 0, 1, -4], 5),
    ([0, -2.5, 0, 0, 0, 0, 0, 0, 0], 2.5),
    ([0, 0, 0, 0, 0, 0, 0, 0, 1.5], 1.5),
])
def test_worst_spacing_error_first_and_last(offsets, worst):
    assert measure.worst_spacing_error(taps(offsets), PERIOD) / PS == pytest.approx(worst)


@pytest.mark.parametrize("edges", [
    taps(np.zeros(9))[:8],
    np.append(taps(np.zeros(9)), 2 * PERIOD),
    taps([0, 0, 0, 60, 0, 0, 0, 0, 0]),
    np.where(np.arange(9) == 4, math.nan, taps(np.zeros(9))),
    None,
])
def test_spacing_errors_rejects_bad_input(edges):
    with pytest.raises(ValueError):
        measure.spacing_errors(edges, PERIOD)


# Loop bandwidth

def decay(bandwidth, f_ref, count=30, first=20 * PS):
    ratio = math.exp(-2 * math.pi * bandwidth / f_ref)
    return first * ratio ** np.arange(count)


@pytest.mark.parametrize("bandwidth", [60e6, 100e6])
def test_decay_bandwidth_of_a_known_step(bandwidth):
    f_ref = 3.2e9
    assert measure.decay_bandwidth(decay(bandwidth, f_ref), f_ref) == pytest.approx(bandwidth, rel=1e-6)
    assert measure.decay_bandwidth(-decay(bandwidth, f_ref), f_ref) == pytest.approx(bandwidth, rel=1e-6)


def test_decay_bandwidth_scales_with_reference():
    errors = decay(100e6, 3.2e9)
    assert measure.decay_bandwidth(errors, 1.6e9) == pytest.approx(50e6, rel=1e-6)


def test_decay_bandwidth_ignores_the_noise_floor():
    rng = np.random.default_rng(7)
    errors = decay(100e6, 2.4e9, count=60)
    tail = np.abs(errors) < 0.05 * errors[0]
    errors[tail] = rng.uniform(-0.04, 0.04, tail.sum()) * errors[0]
    errors[-3] = 0.06 * errors[0]
    assert measure.decay_bandwidth(errors, 2.4e9) == pytest.approx(100e6, rel=1e-6)


def test_decay_bandwidth_stops_at_three_times_the_noise():
    # Noise of 0.5 ps swamps the tail below 1.5 ps, where a 5 % floor alone would fit it
    rng = np.random.default_rng(11)
    errors = decay(80e6, 3.2e9, count=40, first=4 * PS)
    clean = measure.decay_bandwidth(errors, 3.2e9)
    noisy = errors + rng.normal(0, 0.5 * PS, errors.size)
    noisy[:7] = errors[:7]
    assert clean == pytest.approx(80e6, rel=1e-6)
    assert measure.decay_bandwidth(noisy, 3.2e9, noise=0.5 * PS) == pytest.approx(80e6, rel=1e-6)
    assert measure.decay_bandwidth(noisy, 3.2e9) < 0.95 * 80e6
    with pytest.raises(ValueError):
        measure.decay_bandwidth(errors, 3.2e9, noise=-1 * PS)


@pytest.mark.parametrize("errors", [
    20 * PS * 1.1 ** np.arange(10),
    np.full(10, 20 * PS),
    20 * PS * 0.2 ** np.arange(10),
    20 * PS * (-0.8) ** np.arange(20),
    np.concatenate([[0.0], decay(100e6, 3.2e9)]),
    np.append(decay(100e6, 3.2e9), math.nan),
    None,
])
def test_decay_bandwidth_rejects_bad_input(errors):
    with pytest.raises(ValueError):
        measure.decay_bandwidth(errors, 3.2e9)


# Bands

VL, VH = 0.30, 0.50


def band(delay_at_vl_ps, delay_at_vh_ps, start=0.25, stop=0.55, points=11):
    vctrl = np.linspace(start, stop, points)
    slope = (delay_at_vh_ps - delay_at_vl_ps) / (VH - VL)
    return vctrl, (delay_at_vl_ps + slope * (vctrl - VL)) * PS


def test_band_summary_of_linear_bands():
    curves = {0: band(380, 300), 1: band(420, 340), 2: band(470, 390), 3: band(500, 420)}
    summary = measure.band_summary(curves, VL, VH)
    assert summary["fmin_ghz"] == pytest.approx(2.0)
    assert summary["fmax_ghz"] == pytest.approx(1000 / 300)
    assert summary["overlaps_pct"][0] == pytest.approx(50)
    assert summary["overlaps_pct"][1] == pytest.approx(37.5)
    assert summary["overlaps_pct"][2] == pytest.approx(62.5)
    assert summary["overlap_pct"] == pytest.approx(37.5)
    assert summary["ranges"][2][0] / PS == pytest.approx(390)
    assert summary["ranges"][2][1] / PS == pytest.approx(470)


@pytest.mark.parametrize("curves, expected", [
    ({0: band(380, 300), 1: band(440, 360), 2: band(480, 400), 3: band(520, 440)}, [25, 50, 50]),
    ({0: band(380, 300), 1: band(420, 340), 2: band(460, 380), 3: band(520, 450)}, [50, 50, 12.5]),
])
def test_band_overlap_tight_pair_first_and_last(curves, expected):
    summary = measure.band_summary(curves, VL, VH)
    assert [summary["overlaps_pct"][b] for b in range(3)] == pytest.approx(expected)
    assert summary["overlap_pct"] == pytest.approx(min(expected))


def test_band_overlap_uses_the_shorter_vctrl_length():
    # Band 1 is half as steep, so the 40 ps they share takes 0.1 V on band 0 and 0.2 V on band 1
    curves = {0: band(380, 300), 1: band(380, 340)}
    assert measure.band_summary(curves, VL, VH)["overlap_pct"] == pytest.approx(50)
    curves = {0: band(380, 340), 1: band(420, 340)}
    assert measure.band_summary(curves, VL, VH)["overlap_pct"] == pytest.approx(50)


@pytest.mark.parametrize("curves, expected", [
    ({0: band(420, 340), 1: band(460, 430)}, -100 / 3),
    ({0: band(420, 400), 1: band(520, 430)}, -50),
])
def test_band_gap_is_negative(curves, expected):
    # A 10 ps gap maps to 10 ps over the slope of each band, and the wider of the two is reported
    assert measure.band_summary(curves, VL, VH)["overlap_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("curves", [
    {0: band(520, 300), 1: band(420, 340), 2: band(460, 380), 3: band(500, 420)},
    {0: band(380, 300), 1: band(420, 340), 2: band(520, 380), 3: band(500, 420)},
    {0: band(380, 300), 1: band(420, 340), 2: band(460, 380), 3: band(520, 420)},
])
def test_band_fmin_from_any_band(curves):
    assert measure.band_summary(curves, VL, VH)["fmin_ghz"] == pytest.approx(1000 / 520)


@pytest.mark.parametrize("curves", [
    {0: band(380, 280), 1: band(420, 340), 2: band(460, 380), 3: band(500, 420)},
    {0: band(380, 300), 1: band(420, 280), 2: band(460, 380), 3: band(500, 420)},
    {0: band(500, 420), 1: band(460, 380), 2: band(420, 340), 3: band(380, 280)},
])
def test_band_fmax_from_any_band(curves):
    assert measure.band_summary(curves, VL, VH)["fmax_ghz"] == pytest.approx(1000 / 280)


def test_band_summary_interpolates_window_ends():
    vctrl = np.array([0.2, 0.4, 0.6])
    curves = {0: (vctrl, np.array([400, 300, 200]) * PS), 1: (vctrl, np.array([500, 400, 300]) * PS)}
    summary = measure.band_summary(curves, 0.3, 0.5)
    assert summary["fmin_ghz"] == pytest.approx(1000 / 450)
    assert summary["fmax_ghz"] == pytest.approx(1000 / 250)
    assert summary["overlap_pct"] == pytest.approx(0)


def test_band_summary_allows_a_bend_outside_the_window():
    vctrl, delay = band(380, 300)
    delay[0] = delay[1] - 5 * PS
    summary = measure.band_summary({0: (vctrl, delay), 1: band(420, 340)}, VL, VH)
    assert summary["overlap_pct"] == pytest.approx(50)


def bent():
    vctrl, delay = band(380, 300)
    delay[5] = delay[4] + 1 * PS
    return vctrl, delay


@pytest.mark.parametrize("curves", [
    {0: band(380, 300, start=0.32), 1: band(420, 340)},
    {0: band(380, 300), 1: band(420, 340, stop=0.48)},
])
def test_band_summary_rejects_short_curve(curves):
    with pytest.raises(ValueError, match="not the window"):
        measure.band_summary(curves, VL, VH)


def test_band_summary_rejects_bent_curve():
    with pytest.raises(ValueError, match="steadily"):
        measure.band_summary({0: bent(), 1: band(420, 340)}, VL, VH)


@pytest.mark.parametrize("curves", [
    {0: (band(380, 300)[0][::-1], band(380, 300)[1]), 1: band(420, 340)},
    {0: (band(380, 300)[0], band(380, 300)[1][:-1]), 1: band(420, 340)},
    {0: (band(380, 300)[0], np.full(11, math.nan)), 1: band(420, 340)},
    {0: band(380, 300), 2: band(420, 340)},
    {0: band(380, 300)},
    {0: None, 1: band(420, 340)},
    {},
])
def test_band_summary_rejects_bad_input(curves):
    with pytest.raises(ValueError):
        measure.band_summary(curves, VL, VH)


def test_band_summary_rejects_empty_window():
    with pytest.raises(ValueError):
        measure.band_summary({0: band(380, 300), 1: band(420, 340)}, VH, VL)


# Divider ratio

def test_ratio_of_periods_of_a_divider():
    period = 1 / 3.2e9
    inputs = np.arange(200) * period
    for ratio in (8, 4):
        outputs = inputs[5::ratio] + 20 * PS
        assert measure.ratio_of_periods(inputs, outputs) == pytest.approx(ratio)
        assert measure.ratio_of_periods(outputs, inputs) == pytest.approx(1 / ratio, rel=0.05)


@pytest.mark.parametrize("inputs, outputs", [
    (np.arange(20.0), [3.0]),
    (np.arange(20.0), []),
    (np.arange(20.0), [3.0, 3.0]),
    (np.arange(5.0), [10.0, 20.0]),
    (np.arange(20.0), [3.0, math.nan]),
    (None, [3.0, 11.0]),
])
def test_ratio_of_periods_rejects_bad_input(inputs, outputs):
    with pytest.raises(ValueError):
        measure.ratio_of_periods(inputs, outputs)


# Edge windows

def test_edges_between():
    assert measure.edges_between([1.0, 2.0, 3.0, 4.0], 1.5, 3.0) == pytest.approx([2.0, 3.0])
    with pytest.raises(ValueError):
        measure.edges_between([1.0, 2.0], 3.0, 1.0)


# Block bench measurements

from waves import clock, time_axis  # noqa: E402


@pytest.mark.parametrize("final", [0.4, -0.4])
def test_settling_time_of_an_exponential(final):
    t = time_axis(20e-9, 1 * PS)
    tau = 1e-9
    v = final * (1 - np.exp(-np.clip(t - 2e-9, 0, None) / tau))
    expected = tau * math.log(100)
    assert measure.settling_time(t, v, 2e-9, 0.01) == pytest.approx(expected, rel=0.01)
    assert measure.settling_time(t, v, 2e-9, 0.02) == pytest.approx(tau * math.log(50), rel=0.01)


def test_settling_time_rejects_bad_start():
    t = time_axis(1e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.ones_like(t), 2e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.zeros_like(t), 0.5e-9)


def test_following_delays():
    starts = np.array([1.0, 2.0, 3.0])
    assert measure.following_delays(starts, [1.2, 2.5, 3.1, 3.3]) == pytest.approx([0.2, 0.5, 0.1])
    with pytest.raises(ValueError):
        measure.following_delays(starts, [1.2, 2.5])
    with pytest.raises(ValueError):
        measure.following_delays(starts, [1.2, 2.5, 3.9], limit=0.6)


def divided(pattern):
    inputs = np.arange(200) * 1.0
    outputs = np.concatenate([[10.0], 10.0 + np.cumsum(pattern)])
    return inputs, outputs


def test_period_ratios_of_a_steady_divider():
    inputs, outputs = divided([8, 8, 8, 8])
    assert measure.period_ratios(inputs, outputs) == pytest.approx([8, 8, 8, 8])
    ratio, each = measure.judged_ratio(inputs, outputs)
    assert ratio == pytest.approx(8)


@pytest.mark.parametrize("odd", [9, 7])
def test_judged_ratio_takes_the_farthest_period(odd):
    inputs, outputs = divided([8, 8, odd, 8])
    ratio, each = measure.judged_ratio(inputs, outputs, 0.01)
    assert ratio == pytest.approx(odd)


def test_period_ratios_need_two_outputs():
    with pytest.raises(ValueError):
        measure.period_ratios(np.arange(10.0), [3.0])


# Loop presets

def test_preset_vctrl_interpolates():
    vctrl = np.array([0.40, 0.45, 0.50, 0.55, 0.60])
    delay = 500 * PS - 400e-12 * (vctrl - 0.40) / 0.1
    assert measure.preset_vctrl(vctrl, delay, 300 * PS) == pytest.approx(0.45)
    assert measure.preset_vctrl(vctrl, delay, 200 * PS) == pytest.approx(0.475)
    assert measure.preset_vctrl(vctrl[::-1], delay[::-1], 200 * PS) == pytest.approx(0.475)


@pytest.mark.parametrize("vctrl, delay, target", [
    ([0.4, 0.5, 0.6], [500 * PS, 400 * PS, 300 * PS], 600 * PS),
    ([0.4, 0.5, 0.6], [500 * PS, 400 * PS, 300 * PS], 250 * PS),
    ([0.4, 0.5, 0.6], [300 * PS, 400 * PS, 500 * PS], 350 * PS),
    ([0.4, 0.5, 0.6], [500 * PS, 300 * PS, 400 * PS], 350 * PS),
    ([0.4, 0.4, 0.6], [500 * PS, 400 * PS, 300 * PS], 350 * PS),
    ([0.4, 0.5], [500 * PS, 400 * PS, 300 * PS], 450 * PS),
    (None, [500 * PS, 400 * PS], 450 * PS),
    ([0.4, 0.5], [500 * PS, 400 * PS], "x"),
])
def test_preset_vctrl_rejects_bad_curves(vctrl, delay, target):
    with pytest.raises(ValueError):
        measure.preset_vctrl(vctrl, delay, target)


def test_logic_level_reads_high_and_low():
    t = time_axis(1e-9)
    v = clock(t, 100 * PS, 400 * PS, high=0.7)
    assert measure.logic_level(t, v, 200 * PS, 0.7) == 1
    assert measure.logic_level(t, v, 400 * PS, 0.7) == 0
    assert measure.logic_level(t, 0.7 - v, 400 * PS, 0.7) == 1


@pytest.mark.parametrize("level, when", [(0.36, 0.5e-9), (0.33, 0.5e-9), (0.7, 2e-9), (0.7, -1e-9)])
def test_logic_level_rejects_undecided_or_outside(level, when):
    t = time_axis(1e-9)
    with pytest.raises(ValueError):
        measure.logic_level(t, np.full_like(t, level), when, 0.7)


# Stage delay

def stage_square(t, shift_rise, shift_fall, period=1e-9 / 2.8, amplitude=0.3):
    phase = (t - 50 * PS) % period
    rising = np.clip((phase - shift_rise) / (20 * PS), 0, 1)
    falling = np.clip((phase - period / 2 - shift_fall) / (20 * PS), 0, 1)
    return amplitude * (2 * (rising - falling) - 1)


@pytest.mark.parametrize("shift_rise, shift_fall, expected", [
    (20 * PS, 20 * PS, 20 * PS),
    (30 * PS, 10 * PS, 20 * PS),
    (10 * PS, 30 * PS, 20 * PS),
    (60 * PS, 60 * PS, 60 * PS),
])
def test_stage_delay_known_answers(shift_rise, shift_fall, expected):
    t = time_axis(1.2e-9)
    vin = stage_square(t, 0, 0)
    vout = stage_square(t, shift_rise, shift_fall)
    assert measure.stage_delay(t, vin, vout, 0.3, 0.4e-9) == pytest.approx(expected, abs=0.1 * PS)


def test_stage_delay_rejects_partial_and_flat_outputs():
    t = time_axis(1.2e-9)
    vin = stage_square(t, 0, 0)
    assert math.isnan(measure.stage_delay(t, vin, 0.2 * stage_square(t, 20 * PS, 20 * PS), 0.3, 0.4e-9))
    assert math.isnan(measure.stage_delay(t, vin, np.full_like(t, 0.3), 0.3, 0.4e-9))


def test_stage_delay_rejects_garbled_input():
    t = time_axis(1.2e-9)
    with pytest.raises(ValueError):
        measure.stage_delay(t, stage_square(t, 0, 0)[:-1], stage_square(t, 0, 0), 0.3, 0.4e-9)


def test_stopped_band_counts_only_its_measured_part():
    # Band 1 passes no edge below the middle of the window
    vctrl, delay = band(420, 340)
    middle = (VL + VH) / 2
    kept = vctrl >= middle - 1e-9
    curves = {0: band(380, 300), 1: (vctrl[kept], delay[kept]), 2: band(470, 390), 3: band(500, 420)}
    with pytest.raises(ValueError):
        measure.band_summary(curves, VL, VH)
    summary = measure.band_summary(curves, VL, VH, stopped={1})
    assert summary["ranges"][1][1] / PS == pytest.approx(380)
    assert summary["overlaps_pct"][0] == pytest.approx(50)
    assert summary["overlaps_pct"][1] == pytest.approx(-12.5)
    assert summary["fmin_ghz"] == pytest.approx(2.0)
