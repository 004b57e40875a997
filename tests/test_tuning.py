"""Tuning curve tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from parade_tap import tuning
from waves import PS, time_axis

START = 2e-9
SETTLE = 0.9e-9
DWELL = 1.4e-9
PERIOD = 1 / 2.8e9
CASES = Path(__file__).resolve().parent / "cases"


def ends(count):
    return tuning.step_ends(START, [DWELL] * (count - 1))


def differential(t, rises, period, swing, ramp=10 * PS, fall_extra=0.0):
    """True and complement tap signals whose difference crosses zero at rises and half a period later."""
    v = np.zeros_like(t)
    for rise in rises:
        fall = rise + period / 2 + fall_extra
        v += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1)
    return swing * v, swing * (1 - v)


def line_wave(delays, vregs, swings, boundaries=None, fall_extra=0.0):
    """P0, P8 and VREG over a staircase, with one delay, VREG and P8 swing per step."""
    boundaries = ends(len(delays)) if boundaries is None else np.asarray(boundaries)
    stop = boundaries[-1]
    t = time_axis(stop + 1 * PS, 1 * PS)
    launches = np.arange(100 * PS, stop, PERIOD)
    step = np.clip(np.searchsorted(boundaries, launches), 0, len(delays) - 1)
    arrivals = launches + np.array(delays)[step]
    p0, n0 = differential(t, launches, PERIOD, 0.3)
    p8, n8 = differential(t, arrivals, PERIOD, 1.0, fall_extra=fall_extra)
    index = np.clip(np.searchsorted(boundaries, t), 0, len(delays) - 1)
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
    rows = tuning.step_delays(wave, [0.64, 0.6, 0.55, 0.57], ends(4), SETTLE)
    assert [row[0] for row in rows] == pytest.approx([0.64, 0.6, 0.55, 0.57])
    assert [row[1] for row in rows] == pytest.approx(vregs)
    assert [row[2] for row in rows] == pytest.approx(delays, abs=0.05 * PS)
    assert all(row[3] for row in rows)


@pytest.mark.parametrize("fall_extra", [20 * PS, -20 * PS])
def test_step_delays_weigh_rise_and_fall_alike(fall_extra):
    # A dwell that holds three rising and two falling pairs must still give the mean of the two directions
    boundaries = tuning.step_ends(START, [SETTLE + 2.8 * PERIOD])
    wave = line_wave([150 * PS, 150 * PS], [0.4, 0.35], [1, 1], boundaries, fall_extra)
    rows = tuning.step_delays(wave, [0.64, 0.6], boundaries, SETTLE)
    assert rows[1][2] == pytest.approx(150 * PS + fall_extra / 2, abs=0.1 * PS)


def test_step_delays_stop_where_the_line_stops():
    wave = line_wave([100 * PS, 150 * PS, 200 * PS, 120 * PS], [0.4, 0.35, 0.3, 0.35], [1, 1, 0.1, 1])
    rows = tuning.step_delays(wave, [0.64, 0.6, 0.55, 0.6], ends(4), SETTLE)
    assert [row[2] is None for row in rows] == [False, False, True, True]


def test_step_delays_reject_missing_signal():
    wave = line_wave([100 * PS, 150 * PS], [0.4, 0.35], [1, 1])
    del wave["v(vreg)"]
    with pytest.raises(ValueError):
        tuning.step_delays(wave, [0.64, 0.6], ends(2), SETTLE)
    with pytest.raises(ValueError):
        tuning.step_delays([1, 2, 3], [0.64, 0.6], ends(2), SETTLE)


def test_step_delays_reject_short_waveform():
    wave = line_wave([100 * PS, 150 * PS], [0.4, 0.35], [1, 1])
    with pytest.raises(ValueError):
        tuning.step_delays(wave, [0.64, 0.6, 0.55], ends(3), SETTLE)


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


def test_step_ends_add_up_the_dwells():
    assert tuning.step_ends(2e-9, [1e-9, 1.5e-9, 0.5e-9]) == pytest.approx([2e-9, 3e-9, 4.5e-9, 5e-9])
    with pytest.raises(ValueError):
        tuning.step_ends(2e-9, [1e-9, 0.0])
    with pytest.raises(ValueError):
        tuning.step_ends(2e-9, "long")


def test_step_delays_follow_unequal_dwells():
    delays = [100 * PS, 260 * PS, 400 * PS]
    boundaries = tuning.step_ends(START, [1.2e-9, 2.0e-9])
    wave = line_wave(delays, [0.40, 0.33, 0.28], [1, 1, 1], boundaries)
    rows = tuning.step_delays(wave, [0.64, 0.6, 0.55], boundaries, SETTLE)
    assert [row[2] for row in rows] == pytest.approx(delays, abs=0.05 * PS)
    assert [row[1] for row in rows] == pytest.approx([0.40, 0.33, 0.28])


def test_step_delays_reject_bad_step_ends():
    wave = line_wave([100 * PS, 150 * PS], [0.4, 0.35], [1, 1])
    with pytest.raises(ValueError):
        tuning.step_delays(wave, [0.64, 0.6], ends(3), SETTLE)
    with pytest.raises(ValueError):
        tuning.step_delays(wave, [0.64, 0.6], [START + DWELL, START], SETTLE)


def exponential(v, at_04, slope=5.0):
    return at_04 * np.exp(-slope * (np.asarray(v) - 0.40))


def test_log_delay_at_inside_and_beyond_the_curve():
    v = np.array([0.40, 0.45, 0.50, 0.55])
    curve = (v, exponential(v, 400 * PS))
    for point in (0.47, 0.30, 0.62):
        assert tuning.log_delay_at(curve, point) == pytest.approx(float(exponential(point, 400 * PS)))


def test_predicted_delays_scale_the_band_below():
    v = np.array([0.40, 0.45, 0.50, 0.55])
    band0 = (v, exponential(v, 200 * PS))
    assert tuning.predicted_delays([band0], [0.5, 0.35], 1.7) == pytest.approx(
        [1.7 * float(exponential(0.5, 200 * PS)), 1.7 * float(exponential(0.35, 200 * PS))])


@pytest.mark.parametrize("ratios", [(1.4, 1.6), (1.6, 1.4)])
def test_predicted_delays_take_the_largest_ratio(ratios):
    v = np.array([0.40, 0.45, 0.50, 0.55])
    band0 = (v, exponential(v, 200 * PS))
    band1 = (v, exponential(v, 200 * PS) * np.linspace(*ratios, v.size))
    predicted = tuning.predicted_delays([band0, band1], [0.45], 1.0)
    assert predicted == pytest.approx([1.6 * tuning.log_delay_at(band1, 0.45)])


def test_predicted_delays_reject_missing_curves():
    with pytest.raises(ValueError):
        tuning.predicted_delays([], [0.5], 1.7)
    with pytest.raises(ValueError):
        tuning.predicted_delays([([0.5], [300 * PS])], [0.5], 1.7)
    with pytest.raises(ValueError):
        tuning.predicted_delays([([0.5, 0.6], [300 * PS, -1.0])], [0.5], 1.7)


@pytest.mark.parametrize("delay, clock", [
    (300 * PS, 2.4e9),
    (1 / 2.4e9, 2.4e9),
    (1.1e-9, 0.9e9),
    (1.0e-9, 1.0e9),
    (2.6e-9, 0.35e9),
])
def test_tuning_clock_covers_the_delay(delay, clock):
    chosen = tuning.tuning_clock(delay, 2.4e9, 50e6)
    assert chosen == pytest.approx(clock)
    assert 1 / chosen >= delay * (1 - 1e-9)


def test_tuning_clock_rejects_what_it_cannot_clock():
    with pytest.raises(ValueError):
        tuning.tuning_clock(30e-9, 2.4e9, 50e6)
    with pytest.raises(ValueError):
        tuning.tuning_clock(-1e-9, 2.4e9, 50e6)
    with pytest.raises(ValueError):
        tuning.tuning_clock("slow", 2.4e9, 50e6)


V_BANDS = np.linspace(0.38, 0.62, 13)
ACCEPTED = {0: (0.5, 0.6), 1: (0.5, 0.6), 2: (0.5, 0.6), 3: (0.42, 0.6)}


def linear_bands(at_04):
    """Bands falling 1000 ps a volt, each given its delay at 0.4 V."""
    return {band: (V_BANDS, (start - 1000 * (V_BANDS - 0.40)) * PS) for band, start in enumerate(at_04)}


@pytest.mark.parametrize("at_04, pairs", [
    ([400, 450, 520, 560], [25, 15, 30]),
    ([400, 470, 520, 560], [15, 25, 30]),
])
def test_window_overlaps_of_linear_bands(at_04, pairs):
    least, overlaps = tuning.window_overlaps(linear_bands(at_04), ACCEPTED, 0.2)
    assert [overlaps[band] for band in range(3)] == pytest.approx(pairs)
    assert least == pytest.approx(15)


def test_window_overlaps_differ_from_the_whole_window():
    curves = linear_bands([400, 450, 500, 550])
    whole = {band: (0.42, 0.6) for band in range(4)}
    assert tuning.window_overlaps(curves, whole, 0.2)[0] == pytest.approx(65)
    assert tuning.window_overlaps(curves, ACCEPTED, 0.2)[0] == pytest.approx(25)


def test_window_overlaps_of_a_gap_are_negative():
    least, overlaps = tuning.window_overlaps(linear_bands([400, 550, 600, 650]), ACCEPTED, 0.2)
    assert overlaps[0] == pytest.approx(-25)
    assert least == pytest.approx(-25)


def test_window_overlaps_reject_bad_input():
    curves = linear_bands([400, 450, 520, 560])
    with pytest.raises(ValueError):
        tuning.window_overlaps(curves, {0: (0.5, 0.6), 1: (0.5, 0.6), 2: (0.5, 0.6)}, 0.2)
    with pytest.raises(ValueError):
        tuning.window_overlaps(curves, {**ACCEPTED, 1: (0.6, 0.5)}, 0.2)
    with pytest.raises(ValueError):
        tuning.window_overlaps(curves, {**ACCEPTED, 3: (0.30, 0.6)}, 0.2)
    with pytest.raises(ValueError):
        tuning.window_overlaps({0: curves[0], 2: curves[2]}, ACCEPTED, 0.2)
    with pytest.raises(ValueError):
        tuning.window_overlaps({**curves, 1: "flat"}, ACCEPTED, 0.2)
    with pytest.raises(ValueError):
        tuning.window_overlaps(curves, ACCEPTED, 0.0)


def test_read_curves_of_a_run():
    curves, clocks = tuning.read_curves(CASES / "tuning_curves.csv")
    assert sorted(curves) == [0, 1, 2, 3]
    assert clocks[3] == pytest.approx(0.5e9)
    assert clocks[0] == pytest.approx(2.4e9)
    v, d = curves[0]
    assert v[0] < v[-1]
    assert d[-1] == pytest.approx(120.4 * PS)
    assert len(curves[3][0]) == 3


@pytest.mark.parametrize("name", [
    "tuning_curves_garbled.csv",
    "tuning_curves_header.csv",
    "tuning_curves_short_row.csv",
    "tuning_curves_two_clocks.csv",
    "tuning_curves_missing.csv",
    "tuning_curves_absent.csv",
])
def test_read_curves_rejects_bad_tables(name):
    with pytest.raises(ValueError):
        tuning.read_curves(CASES / name)


def test_tables_round_trip(tmp_path):
    path = tmp_path / "windows.csv"
    tuning.write_table(path, tuning.WINDOW_COLUMNS, [(0, "2.400", "0.0000", "0.5130", "0.6400", "0.4400", "0.6400")])
    rows = tuning.read_table(path, tuning.WINDOW_COLUMNS)
    assert rows == [{"band": 0, "clock_ghz": 2.4, "vctrl_shift_v": 0.0, "accepted_low_v": 0.513, "accepted_high_v": 0.64,
                     "vl_v": 0.44, "vh_v": 0.64}]


LEVELS = [round(0.64 - 0.035 * k, 4) for k in range(10)]


def test_plan_sweep_keeps_a_fast_band_at_the_highest_clock():
    band0 = (np.array(LEVELS[::-1]), exponential(LEVELS[::-1], 150 * PS, 4.0))
    steps, clock, shift, predicted = tuning.plan_sweep(LEVELS, 0.45, [band0], 1.5, 0.04, 2.4e9, 50e6, 0.75)
    assert clock == 2.4e9
    assert shift == 0.0
    assert steps == LEVELS[:7]
    assert predicted[-1] == pytest.approx(1.5 * float(exponential(0.43, 150 * PS, 4.0)))


def test_plan_sweep_slows_and_extends_a_slow_band():
    band0 = (np.array(LEVELS[::-1]), exponential(LEVELS[::-1], 800 * PS, 8.0))
    steps, clock, shift, predicted = tuning.plan_sweep(LEVELS, 0.45, [band0], 1.5, 0.04, 2.4e9, 50e6, 0.75)
    assert clock < 2.4e9
    assert shift == pytest.approx(0.04 * math.log(2.4e9 / clock))
    assert steps[-1] <= 0.45 - shift < steps[-2]
    assert predicted[-1] == pytest.approx(1.5 * float(exponential(steps[-1] + shift, 800 * PS, 8.0)))
    assert 1 / clock >= 0.75 * predicted[-1]
    assert clock <= tuning.tuning_clock(0.75 * predicted[-1], 2.4e9, 50e6)


def test_plan_sweep_needs_a_band_below():
    with pytest.raises(ValueError):
        tuning.plan_sweep(LEVELS, 0.45, [], 1.5, 0.04, 2.4e9, 50e6, 0.75)
    with pytest.raises(ValueError):
        tuning.plan_sweep(LEVELS, 0.45, [(LEVELS, [PS] * 10)], 1.5, -0.04, 2.4e9, 50e6, 0.75)
