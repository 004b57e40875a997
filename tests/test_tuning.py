"""Tuning curve tests"""

import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from parade_tap import tuning
from waves import PS, pulse_train, time_axis

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tuning as bench  # noqa: E402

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


def clocked_wave(rise_delays, fall_delays):
    """P0, P8 and VREG of the bench's staircase on the 2.4 GHz clock, with a rise and a fall delay per step."""
    period = 1 / bench.F_CLOCK
    stop = bench.START + (len(rise_delays) - 1) * bench.DWELL
    t = time_axis(stop + 1 * PS, 1 * PS)
    rises = np.arange(100 * PS, stop, period)
    falls = rises + period / 2

    def arrivals(launches, delays):
        step = np.clip(np.ceil((launches - bench.START) / bench.DWELL).astype(int), 0, len(delays) - 1)
        return launches + np.array(delays)[step]

    p0 = pulse_train(t, rises, falls)
    p8 = pulse_train(t, arrivals(rises, rise_delays), arrivals(falls, fall_delays))
    return {"time": t, "v(xcore.p0)": 0.3 * p0, "v(xcore.n0)": 0.3 * (1 - p0),
            "v(xcore.p8)": p8, "v(xcore.n8)": 1 - p8, "v(vreg)": np.full_like(t, 0.3)}


def clocked_rows(rise_delays, fall_delays):
    levels = [0.605, 0.57, 0.535, 0.5][:len(rise_delays)]
    wave = clocked_wave(rise_delays, fall_delays)
    return tuning.step_delays(wave, levels, bench.DWELL, bench.START, bench.SETTLE)


def test_step_delays_keep_steps_longer_than_the_period():
    print("reading steps of 0.5 to 1.6 periods on the 2.4 GHz clock", flush=True)
    delays = [200 * PS, 350 * PS, 580 * PS, 650 * PS]
    rows = clocked_rows(delays, delays)
    assert [row[2] for row in rows] == pytest.approx(delays, abs=0.05 * PS)
    assert [row[4] for row in rows] == pytest.approx([1, 1, 1, 1], abs=1e-3)
    assert bench.running(rows) == rows


def test_step_delays_send_a_squeezed_step_to_the_slow_clocks():
    print("reading a step whose falls arrive 146 ps late against its rises", flush=True)
    rows = clocked_rows([500 * PS, 570 * PS, 560 * PS, 700 * PS], [500 * PS, 570 * PS, 706 * PS, 700 * PS])
    assert [row[3] for row in rows] == [True, True, False, True]
    assert abs(rows[2][4] - 1) == pytest.approx(146 * PS * 2 * bench.F_CLOCK, abs=1e-3)
    good = bench.running(rows)
    assert good == rows[:2]
    assert [row[0] for row in rows if row[0] < good[-1][0] - 1e-9] == [0.535, 0.5]


@pytest.mark.parametrize("shift, kept", [(-54 * PS, False), (-50 * PS, True), (50 * PS, True), (54 * PS, False)])
def test_step_delays_spacing_boundary(shift, kept):
    print(f"reading a step whose falls arrive {shift / PS:+.0f} ps against its rises", flush=True)
    rows = clocked_rows([300 * PS, 350 * PS], [300 * PS, 350 * PS + shift])
    assert abs(rows[1][4] - 1) == pytest.approx(abs(shift) * 2 * bench.F_CLOCK, abs=1e-3)
    assert rows[1][3] is kept
    assert len(bench.running(rows)) == (2 if kept else 1)


@pytest.mark.parametrize("launches, arrivals", [
    ([0, 200e-12], [300e-12]),
    ([200e-12, 0], [500e-12, 300e-12]),
    ([0, 200e-12], [300e-12, float("nan")]),
    (None, [300e-12]),
    (["a", "b"], [300e-12, 500e-12]),
])
def test_spacing_ratios_reject_garbled_edges(launches, arrivals):
    with pytest.raises(ValueError):
        tuning.spacing_ratios(launches, arrivals)


def test_spacing_ratios_of_a_squeezed_pulse():
    ratios = tuning.spacing_ratios([0, 200e-12, 400e-12], [500e-12, 560e-12, 900e-12])
    assert ratios == pytest.approx([1.0, 0.3, 1.7])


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


CASES = Path(__file__).resolve().parent / "cases"


def read_steps(name):
    with open(CASES / name, newline="") as table:
        lines = [row for row in csv.reader(table) if row and not row[0].startswith("#")]
    return [tuple(row) for row in lines[1:]]


def test_follower_fit_recovers_offsets_and_slope():
    offsets = {0: 0.280, 1: 0.290, 2: 0.300}
    points = [(band, vreg + offsets[band] + 0.04 * math.log(vreg), vreg)
              for band, levels in ((0, (0.38, 0.33, 0.28)), (1, (0.36, 0.31)), (2, (0.35,)))
              for vreg in levels]
    fit = tuning.fit_follower(points)
    assert fit["slope"] == pytest.approx(0.04, abs=1e-6)
    assert fit["offsets"] == pytest.approx(offsets, abs=1e-6)
    assert tuning.follower_vctrl(fit, 2, 0.25) == pytest.approx(0.25 + 0.300 + 0.04 * math.log(0.25), abs=1e-6)


def test_follower_fit_on_the_ss_cold_steps():
    print("fitting the follower to the ss_cold steps", flush=True)
    fit = tuning.fit_follower(read_steps("tuning_follower_steps.csv"))
    assert 0.02 < fit["slope"] < 0.08
    assert fit["residual"] < 2e-3
    assert fit["offsets"][3] > fit["offsets"][2] > fit["offsets"][1] > fit["offsets"][0]


@pytest.mark.parametrize("points", [
    [(0, 0.60, 0.37), (1, 0.60, 0.36)],
    [(0, 0.60, 0.37), (0, 0.55, 0.60)],
    [(0, 0.60), (0, 0.55)],
])
def test_follower_fit_rejects_bad_points(points):
    with pytest.raises(ValueError):
        tuning.fit_follower(points)


def test_follower_fit_rejects_a_garbled_table():
    with pytest.raises(ValueError):
        tuning.fit_follower(read_steps("tuning_follower_steps_garbled.csv"))


def test_log_delay_at_follows_an_exponential():
    points = [(v, 200 * PS * math.exp(-12 * (v - 0.35))) for v in (0.35, 0.32, 0.29)]
    for vreg in (0.33, 0.25, 0.40):
        assert tuning.log_delay_at(points, vreg) == pytest.approx(200 * PS * math.exp(-12 * (vreg - 0.35)))


@pytest.mark.parametrize("points", [[(0.3, 200 * PS)], [(0.3, 200 * PS), (0.3, 300 * PS)], [(0.3, 0.0), (0.2, 1e-9)]])
def test_log_delay_at_rejects_bad_points(points):
    with pytest.raises(ValueError):
        tuning.log_delay_at(points, 0.25)


def held_wave(period, steps, stop, lead=50 * PS):
    """P0 and P8 of a run from rest, the clock launched at lead, with (start, rise delay, fall delay) steps."""
    t = time_axis(stop, 1 * PS)
    rises = np.arange(lead, stop, period)
    p0 = np.zeros_like(t)
    p8 = np.zeros_like(t)
    for rise in rises:
        fall = rise + period / 2
        rise_delay = [r for begin, r, f in steps if begin <= rise][-1]
        fall_delay = [f for begin, r, f in steps if begin <= fall][-1]
        p0 += np.clip((t - rise) / (10 * PS) + 0.5, 0, 1) - np.clip((t - fall) / (10 * PS) + 0.5, 0, 1)
        p8 += (np.clip((t - rise - rise_delay) / (10 * PS) + 0.5, 0, 1)
               - np.clip((t - fall - fall_delay) / (10 * PS) + 0.5, 0, 1))
    return {"time": t, "v(xcore.p0)": 0.3 * p0, "v(xcore.n0)": 0.3 * (1 - p0),
            "v(xcore.p8)": p8, "v(xcore.n8)": 1 - p8}


@pytest.mark.parametrize("delays", [(900 * PS, 1000 * PS), (1000 * PS, 900 * PS)])
def test_window_delays_weigh_both_edges(delays):
    period = 1100 * PS
    wave = held_wave(period, [(0.0, *delays)], 3000 * PS)
    (delay,) = tuning.window_delays(wave, [(500 * PS, 3000 * PS)])
    assert delay == pytest.approx(950 * PS, abs=0.5 * PS)


def test_window_delays_follow_each_window():
    # Steps of 600, 800 and 1200 ps held for two periods of 1400 ps each
    period = 1400 * PS
    steps = [(0.0, 600 * PS, 600 * PS), (2800 * PS, 800 * PS, 800 * PS), (5600 * PS, 1200 * PS, 1200 * PS)]
    wave = held_wave(period, steps, 8500 * PS)
    windows = [(700 * PS, 2780 * PS), (2790 * PS, 5580 * PS), (5590 * PS, 8500 * PS)]
    delays = tuning.window_delays(wave, windows)
    assert delays == pytest.approx([600 * PS, 800 * PS, 1200 * PS], abs=0.5 * PS)


def test_window_delays_without_an_arrival():
    period = 1000 * PS
    steps = [(0.0, 700 * PS, 700 * PS), (2000 * PS, 2500 * PS, 2500 * PS)]
    wave = held_wave(period, steps, 4000 * PS)
    delays = tuning.window_delays(wave, [(500 * PS, 1990 * PS), (2000 * PS, 3200 * PS), (3300 * PS, 4000 * PS)])
    assert delays[0] == pytest.approx(700 * PS, abs=0.5 * PS)
    assert delays[1:] == [None, None]


def test_window_delays_reject_missing_or_garbled_input():
    period = 1000 * PS
    wave = held_wave(period, [(0.0, 800 * PS, 800 * PS)], 2500 * PS)
    with pytest.raises(ValueError):
        tuning.window_delays(wave, [(300 * PS, 2600 * PS)])
    with pytest.raises(ValueError):
        tuning.window_delays(wave, [(800 * PS, 300 * PS)])
    with pytest.raises(ValueError):
        tuning.window_delays({"v(xcore.p0)": np.zeros(3)}, [(300 * PS, 2000 * PS)])
    del wave["v(xcore.n8)"]
    with pytest.raises(ValueError):
        tuning.window_delays(wave, [(300 * PS, 2000 * PS)])

    # Swap P8 with its complement, so that every P8 edge seems to come before its P0 edge
    wave = held_wave(period, [(0.0, 800 * PS, 800 * PS)], 2500 * PS)
    wave["v(xcore.p8)"], wave["v(xcore.n8)"] = wave["v(xcore.n8)"], wave["v(xcore.p8)"]
    with pytest.raises(ValueError):
        tuning.window_delays(wave, [(300 * PS, 2000 * PS)])


def exponential_curves(ratio):
    v = np.round(0.64 - 0.035 * np.arange(8), 4)[::-1]
    return {band: (v, 120 * PS * ratio ** band * np.exp(-8.0 * (v - 0.64))) for band in range(4)}


def test_window_overlaps_over_the_accepted_windows():
    # Adjacent bands 1.5 apart share the VCTRL span ln(1.5) / 8 short of each window
    curves = exponential_curves(1.5)
    windows = {band: (0.50, 0.64) for band in range(3)}
    windows[3] = (0.45, 0.64)
    least, overlaps = tuning.window_overlaps(curves, windows, 0.2)
    expected = 100 * (0.14 - math.log(1.5) / 8) / 0.2
    assert overlaps[0] == pytest.approx(expected, rel=0.02)
    assert least == pytest.approx(min(overlaps.values()))


@pytest.mark.parametrize("narrow", [0, 2])
def test_window_overlaps_takes_the_least_pair(narrow):
    curves = exponential_curves(1.5)
    windows = {band: (0.47, 0.64) for band in range(4)}
    windows[narrow] = (0.55, 0.64)
    least, overlaps = tuning.window_overlaps(curves, windows, 0.2)
    assert least == pytest.approx(overlaps[narrow])
    assert least < max(overlaps.values())


def test_window_overlaps_rejects_a_missing_window():
    with pytest.raises(ValueError):
        tuning.window_overlaps(exponential_curves(1.5), {0: (0.5, 0.64), 1: (0.5, 0.64)}, 0.2)
    with pytest.raises(ValueError):
        tuning.window_overlaps(exponential_curves(1.5), {band: (0.64, 0.5) for band in range(4)}, 0.2)


def edge_wave(edges, steps, stop):
    """P0, P8 and VREG of a line clocked by the plan's edges, with (start, delay, VREG) steps."""
    t = time_axis(stop, 1 * PS)
    launches = np.array(edges) * PS + bench.EDGE / 2
    rises, falls = launches[0::2], launches[1::2]
    falls = np.append(falls, stop + 100 * PS) if falls.size < rises.size else falls

    def delay_at(time):
        return [d for begin, d, v in steps if begin <= time][-1]

    p0 = pulse_train(t, rises, falls)
    p8 = pulse_train(t, [r + delay_at(r) for r in rises], [f + delay_at(f) for f in falls])
    vreg = np.zeros_like(t)
    for begin, d, v in steps:
        vreg[t >= begin] = v
    return {"time": t, "v(xcore.p0)": 0.3 * p0, "v(xcore.n0)": 0.3 * (1 - p0),
            "v(xcore.p8)": p8, "v(xcore.n8)": 1 - p8, "v(vreg)": vreg}


@pytest.mark.parametrize("late", [0.6, 1.0, 1.15])
def test_slow_plan_windows_catch_each_step(late):
    print("running a line on the slow plan, delays at", late, "of the prediction", flush=True)
    predicted = [600 * PS, 900 * PS, 1400 * PS]
    plan = bench.slow_plan([0.50, 0.47, 0.44], predicted)
    assert plan["periods"] == pytest.approx([600 * PS, 900 * PS, 1400 * PS], abs=2 * PS)
    assert plan["begins"][0] == 0 and plan["begins"] == sorted(plan["begins"])
    assert plan["edges"] == sorted(plan["edges"])
    for k, (begin, end) in enumerate(plan["windows"]):
        assert begin >= (plan["begins"][k] * PS + bench.LIVE_SETTLE - 20 * PS)
        if k + 1 < len(plan["windows"]):
            assert end == pytest.approx(plan["begins"][k + 1] * PS)
    assert plan["stop"] == plan["windows"][-1][1]

    # Each step's delay and VREG hold from the moment its VCTRL steps
    actual = [late * delay for delay in predicted]
    levels = [0.30, 0.28, 0.26]
    steps = [(begin * PS, delay, level) for begin, delay, level in zip(plan["begins"], actual, levels)]
    wave = edge_wave(plan["edges"], steps, plan["stop"] + 1 * PS)
    assert tuning.window_delays(wave, plan["windows"]) == pytest.approx(actual, abs=0.5 * PS)
    assert tuning.window_levels(wave, plan["windows"]) == pytest.approx(levels)


def test_slow_plan_rejects_garbled_input():
    with pytest.raises(ValueError):
        bench.slow_plan([0.50, 0.47], [600 * PS])
    with pytest.raises(ValueError):
        bench.slow_plan([], [])
    with pytest.raises(ValueError):
        bench.slow_plan([0.50], [-600 * PS])


def test_clock_alternates_from_low():
    text = bench.clock_pwl([50, 550, 1050], 0.7)
    assert text == "0p 0 50p 0 75p 0.7 550p 0.7 575p 0 1050p 0 1075p 0.7"


def test_window_levels_reject_missing_or_empty_input():
    t = time_axis(1000 * PS, 1 * PS)
    wave = {"time": t, "v(vreg)": np.full_like(t, 0.3)}
    assert tuning.window_levels(wave, [(100 * PS, 500 * PS)]) == pytest.approx([0.3])
    with pytest.raises(ValueError):
        tuning.window_levels(wave, [(2000 * PS, 3000 * PS)])
    del wave["v(vreg)"]
    with pytest.raises(ValueError):
        tuning.window_levels(wave, [(100 * PS, 500 * PS)])


FIT = {"offsets": {3: 0.30}, "slope": 0.04, "residual": 0.0}


def slow_rows(vctrl, vreg):
    return [(v, g, 1e-9, 0.5e9) for v, g in zip(vctrl, vreg)]


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_reads_the_slow_steps_first(order):
    rows = sweep_rows([0.64, 0.605], [300 * PS, 400 * PS])
    slow = slow_rows([0.57, 0.535, 0.50][::order], [0.33, 0.30, 0.27][::order])
    vctrl, source = bench.crossing(3, rows, slow, FIT, 0.28)
    assert vctrl == pytest.approx(0.535 - 0.035 * 2 / 3)
    assert source == "measured on the slow clocks"


def test_crossing_extends_the_slow_steps_a_short_way():
    slow = slow_rows([0.57, 0.535, 0.50], [0.33, 0.30, 0.27])
    vctrl, source = bench.crossing(3, [], slow, FIT, 0.24)
    assert vctrl == pytest.approx(0.465)
    assert source == "extrapolated on the slow clocks"


def test_crossing_falls_back_to_the_running_steps_and_the_fit():
    rows = [(0.64, 0.40, 300 * PS, True), (0.605, 0.36, 400 * PS, True), (0.57, 0.32, 500 * PS, True)]
    vctrl, source = bench.crossing(3, rows, [], FIT, 0.34)
    assert vctrl == pytest.approx(0.5875)
    assert source.startswith("measured at")
    vctrl, source = bench.crossing(3, rows, slow_rows([0.5, 0.46], [0.4, 0.39]), FIT, 0.25)
    assert vctrl == pytest.approx(0.25 + 0.30 + 0.04 * math.log(0.25))
    assert source.startswith("fitted")


def test_crossing_rejects_garbled_steps():
    with pytest.raises(ValueError):
        bench.crossing(3, [], [(0.57,), (0.5,)], FIT, 0.28)


def test_predict_on_vctrl_follows_the_band_below():
    # Band 1 runs 1.5 times band 0 at the same VCTRL, and band 0 falls by e every 0.1 V
    tables = {0: [(v, 0.3, 200 * PS * math.exp((0.64 - v) / 0.1), 2.4e9) for v in (0.64, 0.605, 0.57, 0.535)],
              1: [(v, 0.3, 300 * PS * math.exp((0.64 - v) / 0.1), 2.4e9) for v in (0.64, 0.605)]}
    known = bench.known_delays(1, tables)
    predicted = bench.predict([0.57, 0.535], known)
    assert predicted == pytest.approx([300 * PS * math.exp(0.7), 300 * PS * math.exp(1.05)], rel=1e-6)
    assert predicted[1] > predicted[0]


def test_levels_end_on_the_window_end():
    grid = [0.605, 0.57, 0.535, 0.5, 0.465]
    assert bench.levels_to(grid, 0.4877) == [0.605, 0.57, 0.535, 0.4877]
    assert bench.levels_to(grid, 0.45) == [0.605, 0.57, 0.535, 0.5, 0.45]


def sweep_rows(levels, delays):
    return [(v, 0.3, d, d is not None) for v, d in zip(levels, delays)]


def test_cut_sweep_stops_where_a_lower_band_stopped():
    levels = [0.605, 0.57, 0.535, 0.5]
    rows = {0: sweep_rows(levels, [220 * PS, 290 * PS, 390 * PS, None])}
    assert bench.cut_sweep(1, levels, rows) == levels[:3]
    rows[1] = sweep_rows(levels[:3], [370 * PS, 490 * PS, None])
    assert bench.cut_sweep(2, levels, rows) == levels[:1]


def test_cut_sweep_keeps_a_band_below_the_stop_delay():
    levels = [0.64, 0.605, 0.57, 0.535]
    rows = {0: sweep_rows(levels, [120 * PS, 150 * PS, 190 * PS, 240 * PS]),
            1: sweep_rows(levels, [180 * PS, 220 * PS, 280 * PS, 350 * PS])}
    assert bench.cut_sweep(2, levels, rows) == levels
    rows[1] = sweep_rows(levels, [180 * PS, 300 * PS, 500 * PS, 700 * PS])
    assert bench.cut_sweep(2, levels, rows) == levels[:3]


# Operating point shared by the band sweeps

SOLUTION_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
b0                                           0
ckin                               6.34056e-11
xcore.p0                                  0.42
vctrl                                     0.64
vctrl#branch                       1.90145e-13

No. of Data Rows : 3357
"""


def test_initial_solution_reads_the_nodes_the_deck_does_not_drive():
    print("reading the initial transient solution of a band sweep", flush=True)
    assert tuning.initial_solution(SOLUTION_LOG) == {"ckin": pytest.approx(6.34056e-11), "xcore.p0": 0.42}


def test_initial_solution_without_a_table_is_empty():
    assert tuning.initial_solution("No. of Data Rows : 3357\nRUN_COMPLETE\n") == {}


def test_initial_solution_rejects_a_table_of_driven_nodes_only():
    log = SOLUTION_LOG.replace("ckin                               6.34056e-11\n", "").replace(
        "xcore.p0                                  0.42\n", "")
    with pytest.raises(ValueError, match="no node voltages"):
        tuning.initial_solution(log)


def test_sweep_deck_starts_from_the_nodeset():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.7"}
    plain = bench.deck(env, 2, [0.64, 0.605], "band2", "", 4e-12)
    started = bench.deck(env, 2, [0.64, 0.605], "band2", "", 4e-12, {"xcore.p0": 0.42, "ckin": 0.0})
    assert ".nodeset" not in plain
    lines = started.splitlines()
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(ckin)=0", ".nodeset v(xcore.p0)=0.42"]
    assert lines.index(nodesets[-1]) < lines.index(bench.SOLVER)
    assert "tran 4p 3.8e-09 0 4p" in started


@pytest.mark.parametrize("band0_vh, band1_step", [(77 * PS, 3e-12), (119 * PS, 4e-12), (224 * PS, 4e-12)])
def test_sweep_steps_follow_the_delay_at_vh(band0_vh, band1_step):
    rows = {0: sweep_rows([0.64, 0.605], [band0_vh, 1.2 * band0_vh])}
    assert bench.sweep_steps(0, {})[0] == 3e-12
    assert bench.sweep_steps(1, rows)[0] == band1_step
    assert bench.sweep_steps(2, rows)[0] == bench.sweep_steps(3, rows)[0] == 4e-12
    for band in bench.BANDS:
        steps = bench.sweep_steps(band, rows)
        assert list(steps) == sorted(steps, reverse=True) and steps[-1] == 1e-12
    assert list(bench.HELD_STEPS) == sorted(bench.HELD_STEPS, reverse=True)


def test_slow_deck_starts_from_the_nodeset():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.7"}
    plan = bench.slow_plan([0.50, 0.47], [600 * PS, 900 * PS])
    text = bench.slow_deck(env, 3, plan, "band3_slow", "", 5e-12, {"xcore.p0": 0.42})
    lines = text.splitlines()
    assert lines.index(".nodeset v(xcore.p0)=0.42") < lines.index(bench.SOLVER)
    assert ".nodeset" not in bench.slow_deck(env, 3, plan, "band3_slow", "", 5e-12)


@pytest.mark.parametrize("delays, short", [
    ([600 * PS, 1100 * PS], False),
    ([600 * PS, 1250 * PS], True),
    ([600 * PS, None], True),
])
def test_cut_short_flags_a_step_past_its_margin(delays, short):
    assert bench.cut_short(delays, [600 * PS, 1000 * PS]) is short


def test_cut_short_rejects_garbled_input():
    with pytest.raises(ValueError):
        bench.cut_short([600 * PS], [600 * PS, 900 * PS])


def test_retry_margin_lengthens_every_step():
    predicted = [600 * PS, 900 * PS, 1400 * PS]
    short = bench.slow_plan([0.50, 0.47, 0.44], predicted)
    long = bench.slow_plan([0.50, 0.47, 0.44], predicted, bench.RETRY_MARGIN)
    assert long["stop"] > short["stop"]
    for (begin_short, end_short), (begin_long, end_long) in zip(short["windows"], long["windows"]):
        assert end_long - begin_long >= end_short - begin_short


def test_run_from_drops_a_nodeset_without_an_operating_point(monkeypatch, tmp_path):
    print("a deck that finds no operating point from the nodeset runs again without it", flush=True)
    decks = []

    def run(deck, folder, name, minutes):
        decks.append(deck)
        if ".nodeset" in deck:
            raise bench.spice.SimulationError(f"{name}: Error: Transient op failed")
        return "RUN_COMPLETE"

    monkeypatch.setattr(bench.spice, "run", run)
    env = {"SIGNOFF_DIR": str(tmp_path)}

    def make(name, step, start):
        return "".join(f".nodeset v({node})={value}\n" for node, value in (start or {}).items()) + f"tran {step}\n"

    assert bench.run_from(env, "band1", make, (4e-12,), 1, {"vreg": 0.4}) == ("band1", "RUN_COMPLETE")
    assert [".nodeset" in deck for deck in decks] == [True, False]

    # Stop on any other failure
    def aborted(deck, folder, name, minutes):
        raise bench.spice.SimulationError(f"{name}: simulation aborted")

    monkeypatch.setattr(bench.spice, "run", aborted)
    with pytest.raises(bench.spice.SimulationError, match="aborted"):
        bench.run_from(env, "band1", make, (4e-12,), 1, {"vreg": 0.4})
