"""Loop bench evaluation tests"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from loop_waves import (  # noqa: E402
    CYCLES, ENABLE_CYCLE, PS, STEP_CYCLE, VDD, WINDOW, delay_errors, enable_time, loop_run, spacing_errors,
)

FIN = 3.2e9
PAIR = "v(xdut.xcore.{}{})"
JUDGED = ("locked", "phase_error_ps", "spacing_error_ps", "bandwidth_mhz")


def evaluate(data, fin=FIN, reference=None):
    return loop.evaluate(data, VDD, fin, STEP_CYCLE, WINDOW, enable_time(fin), reference)


def evaluate_pair(fin=FIN, **options):
    """Figures of a synthetic run read against the same run without the step."""
    return evaluate(loop_run(fin=fin, **options), fin, loop_run(fin=fin, step=False, **options))


def swap(data, first, second):
    data[first], data[second] = data[second], data[first]
    return data


def same(figures, reference, names, tolerance=0.1):
    return all(name in figures and abs(figures[name] - reference[name]) <= tolerance for name in names)


# Locked run

def test_locked_run_gives_its_figures():
    figures, notes = evaluate_pair()
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(1.5, abs=0.05)
    assert figures["spacing_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["bandwidth_mhz"] == pytest.approx(100, rel=0.03)
    assert figures["clock_delay_ps"] == pytest.approx(17, abs=0.1)
    assert figures["vctrl_lock_v"] == pytest.approx(0.55, abs=1e-6)
    assert [figures[f"hl_p{tap}"] for tap in (2, 4, 6)] == [0, 0, 1]
    assert not any("not measured" in note for note in notes)


@pytest.mark.parametrize("bandwidth", [70e6, 130e6])
def test_bandwidth_follows_the_step_response(bandwidth):
    figures, _ = evaluate_pair(bandwidth=100e6, step_bandwidth=bandwidth)
    assert figures["bandwidth_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.03)


# The settling from the preset runs far from lock and must not set the figure
@pytest.mark.parametrize("bandwidth, step_bandwidth", [(90e6, 180e6), (120e6, 60e6)])
def test_bandwidth_is_not_taken_from_the_settling(bandwidth, step_bandwidth):
    figures, _ = evaluate_pair(bandwidth=bandwidth, step_bandwidth=step_bandwidth)
    assert figures["bandwidth_mhz"] == pytest.approx(step_bandwidth / 1e6, rel=0.03)


# The tail of the acquisition and the CLKDIV pattern cancel against the run without the step
PATTERN = np.array([0.15, -0.15, 0.05, -0.15, 0.25, -0.15, 0.05, -0.05]) * PS


@pytest.mark.parametrize("drift", [0.02 * PS, -0.02 * PS])
@pytest.mark.parametrize("pattern", [None, PATTERN], ids=["no pattern", "pattern"])
def test_drift_and_pattern_do_not_move_the_bandwidth(drift, pattern):
    figures, notes = evaluate_pair(step_bandwidth=70e6, drift=drift, pattern=pattern)
    assert figures["bandwidth_mhz"] == pytest.approx(70, rel=0.03)
    listed = next(note for note in notes if note.startswith("step response"))
    assert "differed by 0.0000 ps before it" in listed


def test_static_error_alone_would_misread_a_drifting_run():
    errors = delay_errors(1 / FIN, -1.5 * PS, 100e6, step_bandwidth=70e6, drift=0.02 * PS)
    response = errors[STEP_CYCLE:] - np.mean(errors[STEP_CYCLE - 21:STEP_CYCLE - 1])
    from model.figures import peak_bandwidth
    assert peak_bandwidth(response, FIN) / 1e6 < 0.9 * 70
    figures, _ = evaluate_pair(step_bandwidth=70e6, drift=0.02 * PS)
    assert figures["bandwidth_mhz"] == pytest.approx(70, rel=0.03)


def test_run_without_the_step_is_needed():
    figures, notes = evaluate(loop_run())
    assert "bandwidth_mhz" not in figures
    assert "bandwidth not measured: no run without the step" in notes


def test_reference_that_is_another_run_leaves_the_bandwidth_out():
    figures, notes = evaluate(loop_run(), FIN, loop_run(step=False, static=-1.4 * PS))
    assert "bandwidth_mhz" not in figures
    assert any(note.startswith("bandwidth not measured: the run without the step differs") for note in notes)


def test_reference_cut_short_leaves_the_bandwidth_out():
    reference = loop_run(step=False)
    cut = reference["time"] < (STEP_CYCLE + 5) / FIN
    figures, notes = evaluate(loop_run(), FIN, {name: values[cut] for name, values in reference.items()})
    assert "bandwidth_mhz" not in figures
    assert any(note.startswith("bandwidth not measured: the run without the step has no P8 edge") for note in notes)


def test_settling_from_above_gives_the_same_bandwidth():
    figures, _ = evaluate_pair(start=15 * PS)
    assert figures["bandwidth_mhz"] == pytest.approx(100, rel=0.03)


def test_response_that_does_not_decay_leaves_the_bandwidth_out():
    figures, notes = evaluate_pair(step_bandwidth=-5e6)
    assert "bandwidth_mhz" not in figures
    assert any(note.startswith("bandwidth not measured") for note in notes)


def test_run_ending_before_the_floor_leaves_the_bandwidth_out():
    figures, notes = evaluate_pair(step_bandwidth=60e6, cycles=STEP_CYCLE + 12)
    assert "bandwidth_mhz" not in figures
    assert any(note.startswith("bandwidth not measured: the run ended") for note in notes)


@pytest.mark.parametrize("static", [1.5 * PS, -1.5 * PS])
def test_phase_error_is_a_magnitude(static):
    figures, _ = evaluate(loop_run(static=static))
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("delay", [9 * PS, 23 * PS])
def test_clock_delay_follows_p0(delay):
    figures, _ = evaluate(loop_run(clock_delay=delay))
    assert figures["clock_delay_ps"] == pytest.approx(delay / PS, abs=0.1)


# The worst spacing is taken by magnitude, wherever it lies
@pytest.mark.parametrize("spacing", [
    (-3 * PS, 0.0, 1 * PS, 0.0, 0.0, 0.0, 0.0),
    (2 * PS, 0.0, 0.0, 0.5 * PS, 0.0, 0.0, 0.5 * PS),
], ids=["largest first", "largest last"])
def test_worst_spacing_error(spacing):
    figures, notes = evaluate(loop_run(spacing=spacing))
    assert figures["spacing_error_ps"] == pytest.approx(3.0, abs=0.05)

    # Check the signed list, P0 to P1 first
    listed = next(note for note in notes if note.startswith("spacing errors"))
    values = [float(word) for word in listed.split()[2:10]]
    assert values == pytest.approx([error / PS for error in spacing_errors(spacing)], abs=0.05)


def test_slower_input_clock():
    fin = 2.4e9
    figures, _ = evaluate_pair(fin, bandwidth=70e6)
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(1.5, abs=0.05)
    assert figures["bandwidth_mhz"] == pytest.approx(70, rel=0.03)
    assert figures["spacing_error_ps"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("lag", [20 * PS, 90 * PS, 280 * PS])
def test_figures_do_not_depend_on_the_input_to_p0_delay(lag):
    figures, _ = evaluate_pair(lag=lag)
    reference, _ = evaluate_pair()

    # The first P8 edge after PDEN moves with the lag, and with it the number of samples fitted
    assert figures.pop("bandwidth_mhz") == pytest.approx(reference.pop("bandwidth_mhz"), rel=0.005)
    assert figures == pytest.approx(reference, abs=0.01)


# Swapped inputs

@pytest.mark.parametrize("tap", [0, 8])
def test_swapped_pair_is_not_locked(tap):
    data = swap(loop_run(), PAIR.format("p", tap), PAIR.format("n", tap))
    figures, _ = evaluate(data)
    assert figures["locked"] == 0
    assert figures["phase_error_ps"] > 100


def test_swapped_tap_line_leaves_the_spacing_out():
    figures, notes = evaluate(swap(loop_run(), "v(ph3)", "v(nh3)"))
    assert "spacing_error_ps" not in figures
    assert any(note.startswith("spacing not measured") for note in notes)


def test_inverted_sampler_clock_leaves_the_clock_delay_out():
    data = loop_run()
    data["v(xdut.xcore.ck0)"] = VDD - data["v(xdut.xcore.ck0)"]
    figures, _ = evaluate(data)
    assert "clock_delay_ps" not in figures


def test_swapped_p0_and_p8_change_the_judged_figures():
    data = loop_run()
    swap(data, PAIR.format("p", 0), PAIR.format("p", 8))
    swap(data, PAIR.format("n", 0), PAIR.format("n", 8))
    figures, _ = evaluate(data, FIN, loop_run(step=False))
    reference, _ = evaluate_pair()
    assert not same(figures, reference, JUDGED)


# Not locked

@pytest.mark.parametrize("hl", [(0, 1, 0), (1, 0, 0), (0, 0, 0), (0, 1, 1)])
def test_wrong_harmonic_code_is_not_locked(hl):
    figures, _ = evaluate(loop_run(hl=hl))
    assert figures["locked"] == 0
    assert [figures[f"hl_p{tap}"] for tap in (2, 4, 6)] == list(hl)


@pytest.mark.parametrize("rails", [(1, 0), (0, 1)])
def test_rail_flag_is_not_locked(rails):
    figures, _ = evaluate(loop_run(rails=rails))
    assert figures["locked"] == 0


@pytest.mark.parametrize("vctrl", [WINDOW[0] - 0.01, WINDOW[1] + 0.01])
def test_vctrl_outside_the_window_is_not_locked(vctrl):
    figures, _ = evaluate(loop_run(vctrl=vctrl))
    assert figures["locked"] == 0
    assert figures["vctrl_lock_v"] == pytest.approx(vctrl, abs=1e-6)


def test_still_converging_is_not_locked():
    approach = 0.95

    # Keep the last 20 periods within 5 ps so that only their spread fails
    last = delay_errors(1 / FIN, -1.5 * PS, 100e6, approach)[STEP_CYCLE - 21:STEP_CYCLE - 1]
    assert np.max(np.abs(last)) < 5 * PS
    assert np.ptp(last) > 1 * PS

    figures, _ = evaluate(loop_run(approach=approach))
    assert figures["locked"] == 0


@pytest.mark.parametrize("static", [6 * PS, -6 * PS])
def test_static_error_beyond_the_tolerance_is_not_locked(static):
    figures, _ = evaluate(loop_run(static=static))
    assert figures["locked"] == 0
    assert figures["phase_error_ps"] == pytest.approx(6.0, abs=0.05)


# Missing and garbled input

@pytest.mark.parametrize("name", [
    "time", "v(hl0)", "v(hl2)", "v(railhi)", "v(raillo)", "v(xdut.vctrl)",
    "v(xdut.xcore.p0)", "v(xdut.xcore.n8)", "v(ph3)",
])
def test_missing_vector_raises(name):
    data = loop_run()
    del data[name]
    with pytest.raises((KeyError, ValueError)):
        evaluate(data)


def test_missing_sampler_clock_is_noted():
    data = loop_run()
    del data["v(xdut.xcore.ck0)"]
    figures, notes = evaluate(data, FIN, loop_run(step=False))
    assert "clock_delay_ps" not in figures
    assert any(note.startswith("sampler clock delay not measured") for note in notes)
    assert figures["locked"] == 1
    assert figures["bandwidth_mhz"] == pytest.approx(100, rel=0.03)


@pytest.mark.parametrize("name", [
    "v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(xdut.xcore.p8)", "v(xdut.xcore.n8)", "v(hl1)",
])
def test_nan_raises(name):
    data = loop_run()
    data[name][5000] = math.nan
    with pytest.raises(ValueError):
        evaluate(data)


def test_nan_in_a_tap_line_leaves_the_spacing_out():
    data = loop_run()
    data["v(nh5)"][5000] = math.nan
    figures, notes = evaluate(data)
    assert "spacing_error_ps" not in figures
    assert any(note.startswith("spacing not measured") and "NaN" in note for note in notes)


def test_flag_between_levels_raises():
    data = loop_run()
    data["v(hl2)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(ValueError):
        evaluate(data)


def test_truncated_run_raises():
    data = loop_run()
    cut = data["time"] < 0.4 * data["time"][-1]
    with pytest.raises(ValueError):
        evaluate({name: values[cut] for name, values in data.items()})


# RAILSR is reported, never judged

@pytest.mark.parametrize("railsr", [0, 1])
def test_search_flag_is_only_noted(railsr):
    figures, notes = evaluate(loop_run(railsr=railsr))
    assert figures["locked"] == 1
    assert f"RAILSR {railsr} at the lock check" in notes


def test_missing_search_flag_is_noted():
    data = loop_run()
    del data["v(railsr)"]
    figures, notes = evaluate(data)
    assert figures["locked"] == 1
    assert any(note.startswith("RAILSR not read") for note in notes)


# D - T per input cycle for the model comparison

@pytest.mark.parametrize("lag", [20 * PS, 280 * PS])
@pytest.mark.parametrize("fin", [2.4e9, 3.2e9])
def test_cycle_errors_put_the_step_at_its_cycle(fin, lag):
    period = 1 / fin
    errors = loop.cycle_errors(loop_run(fin=fin, lag=lag, static=-1.5 * PS), fin, CYCLES)
    expected = delay_errors(period, -1.5 * PS, 100e6)
    assert errors.size == CYCLES
    assert errors[STEP_CYCLE] == pytest.approx(-1.5 * PS - period / 16, abs=0.05 * PS)
    assert errors[ENABLE_CYCLE + 1:-1] == pytest.approx(expected[ENABLE_CYCLE:-2], abs=0.05 * PS)
    assert np.all(np.isnan(errors[:ENABLE_CYCLE - 1]))


def test_cycle_errors_need_the_line_taps():
    data = loop_run()
    del data["v(xdut.xcore.p8)"]
    with pytest.raises(KeyError):
        loop.cycle_errors(data, FIN, CYCLES)


# Stimulus from the fitted model

def test_preset_is_short_of_the_period_by_its_share():
    from model.loop import BandLine
    from test_model_loop import FIN as MODEL_FIN, linear_params

    params = linear_params()
    period = 1 / MODEL_FIN
    line = BandLine(params.bands[1], params.tuning_clock_hz, params.vdd)
    vctrl0 = loop.preset_vctrl(params, 1, period, 0.55)
    assert line.delay_at(line.vreg_at(vctrl0), period) == pytest.approx(period * (1 - loop.PRESET_SHORT), abs=0.01 * PS)
    assert vctrl0 > 0.55


def test_preset_out_of_reach_fails():
    from test_model_loop import FIN as MODEL_FIN, linear_params

    # Band 3 of the linear line is still 1.04 periods long at VH for a clock 10 % faster
    with pytest.raises(SystemExit):
        loop.preset_vctrl(linear_params(), 3, 0.9 / MODEL_FIN, 0.60)


def test_preset_near_vh_starts_at_the_preset_level():
    from model.loop import BandLine
    from test_model_loop import linear_params

    # Band 1 at VH is 5 % short of this period, inside the 8 % share, and PRESET holds VCTRL 5 mV below VH
    high = 0.7 - loop.tuning.VH_MARGIN
    params = dataclasses.replace(linear_params(), preset_vctrl_v=high - 0.005)
    line = BandLine(params.bands[1], params.tuning_clock_hz, params.vdd)
    period = line.delay_at(line.vreg_at(high), 1e-9) / 0.95
    assert loop.preset_vctrl(params, 1, period, params.preset_vctrl_v - 0.1) == params.preset_vctrl_v
    with pytest.raises(SystemExit):
        loop.preset_vctrl(params, 1, period, params.preset_vctrl_v + 0.001)


def test_window_runs_from_vreg_lo_to_vh():
    from test_model_loop import linear_params

    low, high = loop.window(linear_params(), 0)
    assert low == pytest.approx(loop.tuning.VREG_LO + 0.25, abs=1e-6)
    assert high == pytest.approx(0.7 - loop.tuning.VH_MARGIN, abs=1e-6)


@pytest.mark.parametrize("fin", [2.4e9, 3.2e9])
def test_step_waits_longer_for_a_slower_loop(fin):
    fast, slow = loop.step_cycle(130e6, fin), loop.step_cycle(65e6, fin)
    assert fast >= loop.ENABLE_CYCLE + loop.SETTLE_WINDOW + 10
    assert slow - loop.ENABLE_CYCLE - loop.SETTLE_WINDOW == pytest.approx(
        2 * (fast - loop.ENABLE_CYCLE - loop.SETTLE_WINDOW), abs=1)
    assert loop.step_cycle(1e6, fin) == loop.MAX_STEP_CYCLE


@pytest.mark.parametrize("fin", [2.4e9, 3.2e9])
def test_run_after_the_step_reaches_the_floor_of_a_loop_at_the_margin(fin):
    bandwidth = 90e6
    after = loop.after_cycles(bandwidth, fin)
    ratio = math.exp(-2 * math.pi * loop.AFTER_MARGIN * bandwidth / fin)
    assert ratio ** (after - loop.PEAK_PERIODS) <= loop.FLOOR_SHARE
    assert ratio ** (after - loop.PEAK_PERIODS - 1) > loop.FLOOR_SHARE
    assert loop.after_cycles(bandwidth / 2, fin) > after
    assert loop.after_cycles(1e6, fin) == loop.MAX_AFTER
    assert loop.after_cycles(5e9, fin) == loop.MIN_AFTER


# Model fit of a loop point

class FitStopped(Exception):
    pass


@pytest.mark.parametrize("fin", [2.4e9, 3.2e9])
def test_loop_fit_leaves_out_the_monitor_and_settles_at_its_own_clock(monkeypatch, tmp_path, fin):
    import model.fit

    asked = {}

    def fit_corner(*args, **options):
        asked.update(options)
        raise FitStopped
    environment = {"fin": fin, "corner": "tt", "header": "h", "netlist": "n", "vdd": VDD, "folder": tmp_path}
    monkeypatch.setattr(loop, "environment", lambda: environment)
    monkeypatch.setattr(model.fit, "fit_corner", fit_corner)
    with pytest.raises(FitStopped):
        loop.main()
    assert asked == {"settled_start": True, "monitor": False, "fin_hz": fin}


# Clocks of the two branches

def pwl_corners(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    numbers = [float(word) for word in line.split("PWL(", 1)[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def rises(times, volts, vdd):
    return np.array([t for t, v, after in zip(times, volts, volts[1:]) if v == 0.0 and after == vdd])


def test_only_the_stepped_branch_raises_the_selector():
    held, stepped = loop.branches()
    assert held.commands == [] and held.data == "loop_nostep.dat"
    assert stepped.commands == ["alter @vsel[dc] = 1"] and stepped.data == "loop.dat"


def test_stepped_clock_moves_from_the_step_cycle_on(tmp_path):
    fin, vdd, cycles, step = 2.4e9, 0.7, 40, 30
    period = 1 / fin
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "folder": tmp_path, "vdd": vdd}
    text = loop.deck(env, 2, 2, 0.55, period, cycles, step, {"xdut.vbnc": 0.3})
    assert ".control" not in text
    assert "Vsel sel 0 0" in text
    held = rises(*pwl_corners(text, "Vheld"), vdd)
    stepped = rises(*pwl_corners(text, "Vstepped"), vdd)
    assert held.size == stepped.size == cycles
    assert np.allclose(held, np.arange(cycles) * period + period / 4, atol=1e-14)
    assert np.array_equal(stepped[:step], held[:step])
    assert np.allclose(stepped[step:] - held[step:], period / 16, atol=1e-14)
