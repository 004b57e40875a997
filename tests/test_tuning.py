"""Tuning curve tests"""

import math

import numpy as np
import pytest

from parade_tap import tuning
from waves import PS, time_axis

START = 2e-9
SETTLE = 0.9e-9
DWELL = 1.4e-9
PERIOD = 1 / 2.8e9


def differential(t, rises, period, swing, ramp=10 * PS):
    """True and complement tap signals whose difference crosses zero at rises and half a period later."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - rise - period / 2) / ramp + 0.5, 0, 1)
    return swing * v, swing * (1 - v)


def line_wave(delays, vregs, swings):
    """P0, P8 and VREG over a staircase, with one delay, VREG and P8 swing per step."""
    stop = START + (len(delays) - 1) * DWELL
    t = time_axis(stop + 1 * PS, 1 * PS)
    launches = np.arange(100 * PS, stop, PERIOD)
    step = np.clip(np.ceil((launches - START) / DWELL).astype(int), 0, len(delays) - 1)
    arrivals = launches + np.array(delays)[step]
    p0, n0 = differential(t, launches, PERIOD, 0.3)
    p8, n8 = differential(t, arrivals, PERIOD, 1.0)
    index = np.clip(np.ceil((t - START) / DWELL).astype(int), 0, len(delays) - 1)
    scale = np.array(swings)[index]
    return {
        "time": t,
        "v(xcore.p0)": p0,
        "v(xcore.n0)": n0,
        "v(xcore.p8)": 0.5 + scale * (p8 - 0.5),
        "v(xcore.n8)": 0.5 + scale * (n8 - 0.5),
        "v(vreg)": np.array(vregs)[index],
    }


def test_step_delays_follow_each_step():
    delays = [100 * PS, 150 * PS, 220 * PS, 180 * PS]
    vregs = [0.40, 0.35, 0.30, 0.32]
    wave = line_wave(delays, vregs, [1, 1, 1, 1])
    rows = tuning.step_delays(wave, [0.64, 0.6, 0.55, 0.57], DWELL, START, SETTLE)
    assert [row[0] for row in rows] == pytest.approx([0.64, 0.6, 0.55, 0.57])
    assert [row[1] for row in rows] == pytest.approx(vregs)
    assert [row[2] for row in rows] == pytest.approx(delays, abs=0.05 * PS)
    assert all(row[3] for row in rows)


def test_step_delays_stop_where_the_line_stops():
    wave = line_wave([100 * PS, 150 * PS, 200 * PS, 120 * PS], [0.4, 0.35, 0.3, 0.35], [1, 1, 0.1, 1])
    rows = tuning.step_delays(wave, [0.64, 0.6, 0.55, 0.6], DWELL, START, SETTLE)
    assert [row[2] is None for row in rows] == [False, False, True, True]


def test_step_delays_reject_missing_signal():
    wave = line_wave([100 * PS, 150 * PS], [0.4, 0.35], [1, 1])
    del wave["v(vreg)"]
    with pytest.raises(ValueError):
        tuning.step_delays(wave, [0.64, 0.6], DWELL, START, SETTLE)
    with pytest.raises(ValueError):
        tuning.step_delays([1, 2, 3], [0.64, 0.6], DWELL, START, SETTLE)


def test_step_delays_reject_short_waveform():
    wave = line_wave([100 * PS, 150 * PS], [0.4, 0.35], [1, 1])
    with pytest.raises(ValueError):
        tuning.step_delays(wave, [0.64, 0.6, 0.55], DWELL, START, SETTLE)


def test_paired_delays_in_order():
    wave = line_wave([120 * PS, 120 * PS], [0.4, 0.4], [1, 1])
    p0, p8 = tuning.paired_delays(wave["time"], wave, "rise")
    assert p8 - p0 == pytest.approx(np.full(p0.size, 120 * PS), abs=0.05 * PS)
    p0, p8 = tuning.paired_delays(wave["time"], wave, "fall")
    assert p0[0] == pytest.approx(100 * PS + PERIOD / 2, abs=0.05 * PS)


def test_window_low():
    rows = [(v, v - 0.2, None, False) for v in (0.64, 0.6, 0.5, 0.4)]
    assert tuning.window_low(rows, 0.25) == pytest.approx(0.45)
    assert tuning.window_low(rows[::-1], 0.3) == pytest.approx(0.5)


@pytest.mark.parametrize("rows", [
    [(0.64, 0.44), (0.5, 0.3)],
    [(0.64, 0.2), (0.5, 0.1)],
    [(0.64, 0.44)],
    [],
    [(0.64,), (0.5,)],
])
def test_window_low_rejects_curves_that_miss(rows):
    with pytest.raises(ValueError):
        tuning.window_low(rows, 0.25)


@pytest.mark.parametrize("sign", [1, -1])
def test_log_slope_of_an_exponential(sign):
    v = np.arange(0.40, 0.6001, 0.025)
    d = 300 * PS * np.exp(-sign * 5.0 * (v - 0.40))
    assert tuning.log_slope(v, d, float(d[3])) == pytest.approx(sign * 5.0)


def test_log_slope_rejects_bad_curves():
    with pytest.raises(ValueError):
        tuning.log_slope([0.4, 0.5], [300 * PS, 0.0], 100 * PS)
    with pytest.raises(ValueError):
        tuning.log_slope([0.4, 0.5, 0.6], [300 * PS, 200 * PS], 250 * PS)


def test_lock_points_give_slope_and_gain():
    v = np.arange(0.40, 0.6001, 0.025)
    curves = {
        0: (v, 500 * PS * np.exp(-4.0 * (v - 0.40))),
        1: (v, 250 * PS * np.exp(-4.0 * (v - 0.40))),
    }
    period = 400 * PS
    points = tuning.lock_points(curves, 1 / period)
    assert len(points) == 1
    band, vlock, slope, kdl = points[0]
    assert band == 0
    assert slope == pytest.approx(4.0)
    assert kdl == pytest.approx(4.0 * period)
    assert vlock == pytest.approx(0.40 + math.log(500 / 400) / 4.0, abs=2e-3)


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_kdl_max_takes_the_steeper_band(order):
    v = np.array([0.40, 0.45, 0.50, 0.55, 0.60])
    curves = {band: (v, 500 * PS - gain * (v - 0.40)) for band, gain in enumerate(order)}
    assert tuning.kdl_max(curves, 0.42, 0.58) == pytest.approx(2e-9)


def test_kdl_max_ignores_segments_outside_the_window():
    v = np.array([0.30, 0.35, 0.40, 0.45, 0.50])
    d = np.array([900, 500, 450, 400, 350]) * PS
    assert tuning.kdl_max({0: (v, d)}, 0.36, 0.5) == pytest.approx(1e-9)


def test_kdl_max_rejects_bad_curves():
    with pytest.raises(ValueError):
        tuning.kdl_max({}, 0.4, 0.6)
    with pytest.raises(ValueError):
        tuning.kdl_max({0: ([0.5, 0.4], [300 * PS, 400 * PS])}, 0.4, 0.6)
