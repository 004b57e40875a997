"""Ripple jitter tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from parade_tap import ripple, spice
from waves import PS, time_axis

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ripple as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CLOCK = 1 / 3.2e9
RIPPLE_PERIOD = 10e-9
START = 1.5e-9
STOP = START + RIPPLE_PERIOD + 2 * CLOCK


def tap(t, edges, ramp=10 * PS, swing=0.3):
    """True and complement of a tap whose difference crosses zero at each edge, rising first."""
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        step = np.clip((t - edge) / ramp + 0.5, 0, 1)
        level += step if k % 2 == 0 else -step
    return swing * level, swing * (1 - level)


def edges(first=200 * PS, shift=None):
    """Edges every half clock period, each moved by shift(time)."""
    base = np.arange(first, STOP, CLOCK / 2)
    return base + (shift(base) if shift else 0.0)


def sine(amplitude, phase=0.0):
    return lambda times: amplitude * np.sin(2 * math.pi * times / RIPPLE_PERIOD + phase)


def test_added_pp_of_a_sine_modulation():
    print("P8 edges moved by 1.5 ps amplitude, 3 ps pp")
    t = time_axis(STOP, 0.5 * PS)
    quiet = tap(t, edges())
    rippled = tap(t, edges(shift=sine(1.5 * PS, 0.3)))
    assert ripple.added_pp(t, rippled, quiet, START, RIPPLE_PERIOD, CLOCK) == pytest.approx(3 * PS, abs=0.03 * PS)


def test_shift_sign_is_rippled_less_quiet():
    print("rippled copy 1 ps late on every edge")
    t = time_axis(STOP, 0.5 * PS)
    quiet = tap(t, edges())
    late = tap(t, edges(shift=lambda times: np.full(times.size, 1 * PS)))
    times, shifts = ripple.edge_shifts(t, late, quiet, START, RIPPLE_PERIOD, CLOCK)
    assert shifts == pytest.approx(1 * PS, abs=0.01 * PS)
    assert times.size == pytest.approx(2 * RIPPLE_PERIOD / CLOCK, abs=1)
    assert np.all((times >= START) & (times < START + RIPPLE_PERIOD))


def test_swapped_true_and_complement_fail():
    print("rippled tap given with true and complement swapped")
    t = time_axis(STOP, 0.5 * PS)
    quiet = tap(t, edges())
    true, complement = tap(t, edges(shift=sine(1 * PS)))
    with pytest.raises(ValueError, match="quarter period"):
        ripple.added_pp(t, (complement, true), quiet, START, RIPPLE_PERIOD, CLOCK)


def test_waveform_shorter_than_the_window_fails():
    t = time_axis(START + RIPPLE_PERIOD / 2, 0.5 * PS)
    quiet = tap(t, edges())
    with pytest.raises(ValueError, match="window"):
        ripple.added_pp(t, quiet, quiet, START, RIPPLE_PERIOD, CLOCK)


@pytest.mark.parametrize("phase", [0.0, 0.4, 2.0, 3.5, 5.0])
def test_extremes_of_a_known_sine(phase):
    print(f"shifts of 1.5 ps amplitude at phase {phase} rad")
    times = np.arange(START, START + RIPPLE_PERIOD, CLOCK / 2)
    shifts = 1.5 * PS * np.sin(2 * math.pi * times / RIPPLE_PERIOD + phase) + 0.2 * PS
    peak, trough = ripple.extremes(times, shifts, RIPPLE_PERIOD)
    expected = (math.pi / 2 - phase) * RIPPLE_PERIOD / (2 * math.pi)
    expected = START + (expected - START) % RIPPLE_PERIOD
    assert peak == pytest.approx(expected, abs=1 * PS)
    assert abs(trough - peak) == pytest.approx(RIPPLE_PERIOD / 2, abs=1 * PS)
    assert START <= min(peak, trough) < START + RIPPLE_PERIOD


def test_short_window_holding_both_extremes_gives_the_full_figure():
    print("peak 1.2 ns and trough 6.2 ns into a 6.5 ns window")
    t = time_axis(STOP, 0.5 * PS)
    lag = START + 1.2e-9 - RIPPLE_PERIOD / 4
    quiet = tap(t, edges())
    rippled = tap(t, edges(shift=lambda times: 1.5 * PS * np.sin(2 * math.pi * (times - lag) / RIPPLE_PERIOD)))
    full = ripple.added_pp(t, rippled, quiet, START, RIPPLE_PERIOD, CLOCK)
    short = ripple.added_pp(t, rippled, quiet, START, 6.5e-9, CLOCK, RIPPLE_PERIOD, 0.1e-9)
    assert short == pytest.approx(full, abs=0.01 * PS)
    assert short == pytest.approx(3 * PS, abs=0.03 * PS)


@pytest.mark.parametrize("into", [0.05e-9, 2.5e-9, 5.0e-9])
def test_short_window_missing_an_extreme_fails(into):
    print(f"peak {into * 1e9:.2f} ns into a 6.5 ns window, so it or the trough is at or past an end")
    t = time_axis(STOP, 0.5 * PS)
    lag = START + into - RIPPLE_PERIOD / 4
    quiet = tap(t, edges())
    rippled = tap(t, edges(shift=lambda times: 1.5 * PS * np.sin(2 * math.pi * (times - lag) / RIPPLE_PERIOD)))
    with pytest.raises(ValueError, match="outside the window"):
        ripple.added_pp(t, rippled, quiet, START, 6.5e-9, CLOCK, RIPPLE_PERIOD, 0.1e-9)
    with pytest.raises(ValueError, match="outside the window"):
        ripple.added_pp(t, quiet, rippled, START, 6.5e-9, CLOCK, RIPPLE_PERIOD, 0.1e-9)


def test_extremes_need_a_sine():
    times = np.arange(START, START + 5e-9, CLOCK / 2)
    with pytest.raises(ValueError, match="nothing"):
        ripple.extremes(times, np.zeros(times.size), RIPPLE_PERIOD)
    with pytest.raises(ValueError):
        ripple.extremes(times, np.zeros(times.size - 1), RIPPLE_PERIOD)


def test_missing_edges_fail():
    print("P8 stops half way through the window")
    t = time_axis(STOP, 0.5 * PS)
    quiet = tap(t, edges())
    stopped = edges()
    stopped = stopped[stopped < START + RIPPLE_PERIOD / 2]
    with pytest.raises(ValueError):
        ripple.added_pp(t, tap(t, stopped), tap(t, stopped), START, RIPPLE_PERIOD, CLOCK)
    with pytest.raises(ValueError):
        ripple.added_pp(t, (quiet[0], None), quiet, START, RIPPLE_PERIOD, CLOCK)


def test_ripple_pp_known_answer():
    t = time_axis(STOP, 1 * PS)
    quiet = np.full(t.size, 0.3)
    rippled = quiet + 0.4e-3 * np.sin(2 * math.pi * t / RIPPLE_PERIOD)
    assert ripple.ripple_pp(t, rippled, quiet, START, START + RIPPLE_PERIOD) == pytest.approx(0.8e-3, rel=1e-3)
    garbled = rippled.copy()
    garbled[10] = math.nan
    with pytest.raises(ValueError):
        ripple.ripple_pp(t, garbled, quiet, START, START + RIPPLE_PERIOD)


def test_line_delay_known_answer():
    t = time_axis(3e-9, 0.5 * PS)
    launches = edges()[edges() < 2.5e-9]
    p0 = tap(t, launches)
    p8 = tap(t, launches + 305 * PS)
    assert ripple.line_delay(t, p0, p8, 1e-9) == pytest.approx(305 * PS, abs=0.05 * PS)
    with pytest.raises(ValueError):
        ripple.line_delay(t, p8, p0, 1e-9)


@pytest.mark.parametrize("order", [("lock", "lowest"), ("lowest", "lock")])
def test_worst_point_in_either_order(order):
    figures = {"lock": 1.2 * PS, "lowest": 3.4 * PS}
    table = {name: figures[name] for name in order}
    assert ripple.worst_point(table) == ("lowest", pytest.approx(3.4 * PS))


def test_worst_point_needs_numbers():
    with pytest.raises(ValueError):
        ripple.worst_point({})
    with pytest.raises(ValueError):
        ripple.worst_point({"lock": "garbled"})


def test_only_the_top_of_the_range_carries_the_lowest_lock():
    print("2.4 to 3.2 GHz range: 3.2 GHz carries the lowest lock, 2.4 and 2.8 GHz do not")
    span = (2.4e9, 3.2e9)
    assert ripple.carries_lowest(3.2e9, span)
    assert not ripple.carries_lowest(2.4e9, span)
    assert not ripple.carries_lowest(2.8e9, span)
    assert not ripple.carries_lowest(3.2e9, (3.2e9, 4.0e9))


def test_carrier_needs_a_frequency_and_a_range():
    print("missing, negative and garbled frequencies, and a range in the wrong order")
    for f_in in (None, -3.2e9, "garbled", math.nan):
        with pytest.raises(ValueError):
            ripple.carries_lowest(f_in, (2.4e9, 3.2e9))
    for span in ((3.2e9, 2.4e9), (2.4e9,), (2.4e9, None)):
        with pytest.raises(ValueError):
            ripple.carries_lowest(3.2e9, span)


def test_deck_carries_20_mv_pp_at_100_mhz_on_one_copy_only():
    print("deck with the ripple source and both copies")
    text = bench.deck({"header": "h.sp", "netlist": "n.sp", "vdd": 0.7}, 1, 0.5354, 3.2e9, 12e-9, "out.txt")
    assert bench.lockpoint.SOLVER_OPTIONS[0] in text
    sources = [line for line in text.splitlines() if line.startswith("Vrvdd") or line.startswith("Vqvdd")]
    assert sources == ["Vrvdd rvdd 0 sin(0.7 0.01 1e+08 0 0 43.2)", "Vqvdd qvdd 0 0.7"]

    # VDD peaks 0.3 ns into the window and the run covers the window and its tail
    peak = (90 - bench.RIPPLE_PHASE_DEG) / 360 / bench.RIPPLE_HZ
    assert peak == pytest.approx(bench.SETTLE + 0.3e-9)
    assert bench.SETTLE + bench.WINDOW < 0.8 / bench.RIPPLE_HZ
    assert ".ic v(rvctrl)=0.53540 v(qvctrl)=0.53540" in text
    for prefix in "rq":
        assert f"Xcp{prefix} 0 {prefix}vdd 0 {prefix}vdd 0 " in text
        assert f"Rhold{prefix} {prefix}hold {prefix}vctrl 1e+09" in text


def test_bench_reads_a_garbled_or_incomplete_run_as_a_failure():
    print("waveform files with text in a row and without the quiet P8")
    with pytest.raises(ValueError):
        bench.evaluate(spice.read_wrdata(CASES / "ripple_garbled.data"), 0.5354, 3.2e9)
    with pytest.raises(ValueError, match="xcoreq.p8"):
        bench.evaluate(spice.read_wrdata(CASES / "ripple_missing_quiet.data"), 0.5354, 3.2e9)
