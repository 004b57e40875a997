"""Sampled loop model tests"""

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop import (  # noqa: E402
    CLOCK_MATCH, Loop, MissingParameter, follower_shift, harmonic_levels, monitor_level,
)
from model.params import BandCurve, Params, PumpCurve  # noqa: E402
from model.search import accepted_band  # noqa: E402

CASE = ROOT / "tests/cases/model_params.json"
PS = 1e-12
FIN = 2.4e9
T = 1 / FIN
SLOPE = 6.0


def case_params():
    return Params.from_json(CASE.read_text())


def preset_params(**changes):
    """The case's parameters with the preset level below VDD, so that a start can lie on either side."""
    return dataclasses.replace(case_params(), preset_vctrl_v=0.63, **changes)


def linear_params(current=20e-6, up_sign=1, stops=True, **changes):
    """Exponential line, flat pump, no offset, overlap or leakage, and a regulator far faster than the loop."""
    vctrl = np.linspace(0.30, 0.70, 41)
    bands = {}
    for band in range(4):
        delay = T * (1 + 0.2 * band) * np.exp(-SLOPE * (vctrl - 0.55))
        if stops:
            delay = np.where(delay > 1.3 * T, np.nan, delay)
        bands[band] = BandCurve(vctrl, vctrl - 0.25, delay)
    grid = np.array([0.0, 0.7])
    pump = {code: PumpCurve(grid, up_sign * current * np.ones(2), up_sign * current * np.ones(2)) for code in range(4)}
    table = dict(corner="tt", vdd=0.7, tuning_clock_hz=FIN, bands=bands, pump=pump, c_loop_f=1e-12, leak_a=0.0,
                 pfd_offset_s=0.0, overlap_s=0.0, blind_s=30 * PS, reg_pole_hz=1e15, t_r_s=40 * PS,
                 vref_lo_v=0.20, vref_sr_v=0.53, vref_hi_v=0.68, preset_vctrl_v=0.70, t_start_s=0.0,
                 ck_to_p0_s=60 * PS, interp_delay_s=30 * PS, preset_rise_s=1.6e-9, preset_fall_s=1.2e-9)
    table.update(changes)
    return Params(**table)


def vctrl_for(delay, band=0):
    """VCTRL of the linear line at a given delay."""
    return 0.55 - math.log(delay / (T * (1 + 0.2 * band))) / SLOPE


def run(loop, periods, preset=False, pden=True, band=0, icp=2, code=0):
    for _ in range(periods):
        loop.period(band, icp, preset, pden, code)
    return loop


# Harmonic samplers

HARMONICS = {1: (0, 0, 1), 2: (0, 1, 0), 3: (1, 0, 0), 4: (1, 1, 1)}


@pytest.mark.parametrize("fin", [2.4e9, 3.2e9])
@pytest.mark.parametrize("early", [True, False], ids=["t_r short", "t_r long"])
@pytest.mark.parametrize("multiple", sorted(HARMONICS))
def test_harmonic_table(fin, early, multiple):
    period = 1 / fin
    t_r = 16 * PS if early else period / 4 - 16 * PS
    assert harmonic_levels(multiple * period, period, t_r) == HARMONICS[multiple]


@pytest.mark.parametrize("t_r", [16 * PS, 40 * PS, T / 4 - 16 * PS])
def test_lock_pattern_window(t_r):
    low, high = 2 * T / 3 + 4 * t_r / 3, T + 2 * t_r
    for delay in np.linspace(low + 0.5 * PS, high - 0.5 * PS, 25):
        assert harmonic_levels(delay, T, t_r) == (0, 0, 1)
    assert harmonic_levels(low - 0.5 * PS, T, t_r) != (0, 0, 1)
    assert harmonic_levels(high + 0.5 * PS, T, t_r) != (0, 0, 1)


def test_monitor_crossing_codes():
    # CKOUT sits 90 ps after CK at code 0 and moves 3.26 ps a code, so CK is read low from code 37 to 100
    levels = [monitor_level(T, T, 60 * PS, 30 * PS, code) for code in range(128)]
    assert levels[:37] == [1] * 37
    assert levels[37:101] == [0] * 64
    assert levels[101:] == [1] * 27


def test_monitor_is_read_at_the_sampled_code():
    # A locked line at T puts the low window at codes 37 to 100, and each period samples with its own code
    loop = Loop(linear_params(), FIN, vctrl_for(T), time_s=1e-6)
    assert loop.delay == pytest.approx(T, abs=0.01 * PS)
    assert run(loop, 1, pden=False, code=60).mon == 0
    assert run(loop, 1, pden=False, code=10).mon == 1
    assert loop.cycle(0, 2, preset=False, pden=False, code=70).mon == 0
    assert loop.mon == monitor_level(loop.delay, T, 60 * PS, 30 * PS, 70)


def test_monitor_without_the_interpolator_delay_fails_where_it_is_read():
    loop = Loop(linear_params(interp_delay_s=None), FIN, vctrl_for(T + 4 * PS), time_s=1e-6)
    run(loop, 40, code=60)
    assert len(loop.history) == 40 and math.isfinite(loop.error)
    with pytest.raises(MissingParameter, match="interp_delay_s"):
        loop.mon
    with pytest.raises(MissingParameter, match="interp_delay_s"):
        loop.cycle(0, 2, preset=False, pden=True)
    with pytest.raises(MissingParameter, match="interp_delay_s"):
        monitor_level(T, T, 60 * PS, None, 10)


def test_loop_runs_the_same_without_the_interpolator_delay():
    full = run(Loop(linear_params(), FIN, vctrl_for(T + 4 * PS), time_s=1e-6), 60, code=60)
    bare = run(Loop(linear_params(interp_delay_s=None), FIN, vctrl_for(T + 4 * PS), time_s=1e-6), 60, code=60)
    assert [dataclasses.astuple(record) for record in bare.history] == \
        [dataclasses.astuple(record) for record in full.history]
    assert bare.hl == full.hl


# Follower shift

def test_follower_shift_of_a_value_and_a_slope():
    params = linear_params(follower_shift_v=0.015, follower_shift_slope_v=0.030)
    assert follower_shift(params, FIN) == 0.015
    assert follower_shift(params, 3.2e9) == pytest.approx(0.015 + 0.030 * math.log(3.2 / 2.4), abs=1e-12)
    assert follower_shift(params, 2.0e9) == pytest.approx(0.015 - 0.030 * math.log(2.4 / 2.0), abs=1e-12)


def test_follower_shift_measured_at_one_clock_serves_that_clock_alone():
    params = linear_params(follower_shift_v=0.024, follower_shift_slope_v=None, follower_clock_hz=3.2e9)
    assert follower_shift(params, 3.2e9) == 0.024
    assert follower_shift(params, 1 / (1 / 3.2e9)) == 0.024
    assert follower_shift(params, 3.2e9 * (1 + 0.5 * CLOCK_MATCH)) == 0.024
    for other in (2.4e9, 3.2e9 * (1 + 2 * CLOCK_MATCH), 3.2e9 * (1 - 2 * CLOCK_MATCH)):
        with pytest.raises(MissingParameter, match="3.2 GHz only"):
            follower_shift(params, other)

    # A loop at another clock refuses to build its line
    with pytest.raises(MissingParameter):
        Loop(params, FIN, 0.6)
    assert Loop(params, 3.2e9, 0.6).shift == 0.024


def test_follower_shift_moves_the_curve_by_the_measured_value():
    # The same shift as a value at one clock and as a value and slope must give the same line
    two = linear_params(follower_shift_v=0.010, follower_shift_slope_v=0.020)
    one = linear_params(follower_shift_v=follower_shift(two, 3.2e9), follower_shift_slope_v=None,
                        follower_clock_hz=3.2e9)
    assert Loop(one, 3.2e9, 0.6).vreg == pytest.approx(Loop(two, 3.2e9, 0.6).vreg, abs=1e-15)
    assert Loop(one, 3.2e9, 0.6).vreg != Loop(linear_params(), 3.2e9, 0.6).vreg


# Loop dynamics

def test_first_order_decay():
    current = 5e-6
    params = linear_params(current=current)
    loop = Loop(params, FIN, vctrl_for(T + 4 * PS), icp=2, time_s=1e-6)
    run(loop, 30)
    errors = np.array([record.error for record in loop.history[1:]])
    ratios = errors[1:12] / errors[:11]

    # a = I_cp K_DL / C_loop with K_DL = S T at lock
    a = current * SLOPE * T / params.c_loop_f
    assert ratios == pytest.approx(1 - a, abs=0.01)
    assert errors[0] > 0


def test_swapped_pump_diverges():
    errors = {}
    for sign in (1, -1):
        loop = Loop(linear_params(current=40e-6, up_sign=sign), FIN, vctrl_for(T + 1 * PS), armed="ref", time_s=1e-6)
        run(loop, 20)
        errors[sign] = [record.error for record in loop.history]
    assert abs(errors[1][-1]) < 0.3 * PS
    assert abs(errors[-1][-1]) > 3 * PS


@pytest.mark.parametrize("start, multiple", [(0.8, 1), (1.3, 2), (1.7, 2)])
def test_fb_first_arming_keeps_the_harmonic(start, multiple):
    loop = Loop(linear_params(current=40e-6, stops=False), FIN, vctrl_for(start * T), time_s=1e-6)
    run(loop, 400)
    assert loop.delay == pytest.approx(multiple * T, abs=0.1 * PS)
    assert loop.paired == multiple


def test_ref_first_arming_shortens_the_line():
    params = linear_params(current=40e-6)
    loop = Loop(params, FIN, vctrl_for(0.8 * T), armed="ref", time_s=1e-6)
    run(loop, 400)
    assert loop.vctrl == params.vdd
    assert loop.delay < 0.7 * T


def test_phase_step_lengthens_the_line():
    loop = Loop(linear_params(), FIN, vctrl_for(T - 0.5 * PS), time_s=1e-6)
    run(loop, 50)
    settled = loop.delay
    loop.phase_s += T / 16
    run(loop, 3)
    assert loop.history[-3].error == pytest.approx(-T / 16, abs=0.1 * PS)
    assert loop.delay > settled + 1 * PS


def test_rate_change_relocks():
    loop = Loop(linear_params(current=40e-6), FIN, vctrl_for(T), time_s=1e-6)
    run(loop, 50)
    loop.fin_hz = 2.6e9
    run(loop, 300)
    assert loop.delay == pytest.approx(1 / 2.6e9, abs=0.1 * PS)


# Dead tail and start-up

def test_dead_tail_pumps_up_until_the_line_runs():
    params = case_params()
    loop = Loop(params, FIN, 0.45, armed="ref", time_s=1e-6)
    assert not loop.running
    run(loop, 3)
    assert loop.history[1].vctrl > loop.history[0].vctrl
    run(loop, 400)
    assert loop.running
    assert abs(loop.error) < 2 * PS
    assert loop.hl == (0, 0, 1)


def test_curve_running_at_its_end_extends_down():
    params = linear_params(current=40e-6, stops=False)
    line = Loop(params, FIN, 0.6).lines[0]
    lowest = params.bands[0]

    # The lowest point runs, so log D carries on along its slope
    below = lowest.vreg[0] - 0.02
    delay = lowest.delay[0] * math.exp(SLOPE * 0.02)
    assert line.delay_at(below, 10 * T) == pytest.approx(delay, rel=0.01)

    # Stop where a stage needs more than the larger of its share at the lowest point and a sixth of the period
    share = max(lowest.delay[0] / 8 * FIN, 1 / 6)
    assert math.isfinite(line.delay_at(below, delay / 8 / share * 1.01))
    assert math.isnan(line.delay_at(below, delay / 8 / share * 0.99))


def test_dead_tail_waits_for_fb_when_armed_on_fb():
    params = case_params()
    loop = Loop(params, FIN, 0.45, time_s=1e-6)
    run(loop, 100)
    assert not loop.pfd_on
    assert loop.vctrl == pytest.approx(0.45 + 100 * params.leak_a * T / params.c_loop_f, rel=1e-6)


def test_pump_only_sinks_before_the_replica_settles():
    params = case_params()
    loop = Loop(params, FIN, 0.6, time_s=0.0)
    assert loop.pump_charge(20 * PS, T) < 0
    loop.time_s = params.t_start_s
    assert loop.pump_charge(20 * PS, T) > 0


@pytest.mark.parametrize("start", [0.0, 0.3, 0.7], ids=["from 0 V", "from below", "from VDD"])
def test_preset_settles_through_its_time_constant(start):
    params = preset_params()
    loop = Loop(params, FIN, start, time_s=1e-6)
    level = params.preset_vctrl_v
    tau = params.preset_rise_s if start < level else params.preset_fall_s
    for periods in (1, 8, 40):
        run(loop, periods - len(loop.history), preset=True, pden=False)
        assert loop.vctrl == pytest.approx(level + (start - level) * math.exp(-periods * T / tau), abs=1e-9)
    assert abs(loop.vctrl - level) > 1e-7


def test_preset_erases_the_start_after_the_power_up_preset():
    params = preset_params()
    ends = []
    for start in (0.0, 0.35, 0.7):
        loop = Loop(params, FIN, start, time_s=1e-6)
        run(loop, 64 * 8, preset=True, pden=False)
        ends.append((loop.vctrl, loop.vreg))
    assert ends[0] == ends[1] == ends[2]
    assert ends[0][0] == params.preset_vctrl_v


def test_preset_takes_the_rising_and_falling_time_constants_apart():
    params = preset_params(preset_rise_s=2e-9, preset_fall_s=0.5e-9)
    level = params.preset_vctrl_v
    low = run(Loop(params, FIN, level - 0.05, time_s=1e-6), 4, preset=True, pden=False)
    high = run(Loop(params, FIN, level + 0.05, time_s=1e-6), 4, preset=True, pden=False)
    assert level - low.vctrl == pytest.approx(0.05 * math.exp(-4 * T / 2e-9))
    assert high.vctrl - level == pytest.approx(0.05 * math.exp(-4 * T / 0.5e-9))


# PDEN arming phase

def armed_period(delay_share, pden_share):
    """Period in which the PFD arms after PDEN, with FB and PDEN given as shares of the period after REF."""
    params = linear_params(current=40e-6, stops=False)
    loop = Loop(params, FIN, vctrl_for(delay_share * T), time_s=1e-6, pden_delay_s=pden_share * T)
    for index in range(4):
        run(loop, 1)
        if loop.pfd_on:
            return index, loop
    return None, loop


@pytest.mark.parametrize("delay_share, pden_share, expected", [
    (0.8, 0.0, 0), (0.8, 0.5, 0), (0.8, 0.9, 1), (0.3, 0.25, 0), (0.3, 0.5, 1), (1.3, 0.25, 0), (1.3, 0.5, 1),
])
def test_pden_after_the_fb_edge_arms_a_period_later(delay_share, pden_share, expected):
    index, loop = armed_period(delay_share, pden_share)
    assert index == expected
    assert loop.paired == math.floor(delay_share) + 1


def test_pden_delay_counts_modulo_the_period():
    early, _ = armed_period(0.8, 0.5)
    late, _ = armed_period(0.8, 2.5)
    assert early == late == 0
    assert armed_period(0.8, 1.9)[0] == 1


def test_arming_phase_changes_the_trajectory():
    trajectories = []
    for pden_share in (0.25, 0.9):
        loop = Loop(linear_params(current=40e-6), FIN, vctrl_for(0.8 * T), time_s=1e-6, pden_delay_s=pden_share * T)
        run(loop, 40)
        trajectories.append([record.vctrl for record in loop.history])
    assert trajectories[0][1] != trajectories[1][1]
    assert trajectories[0][2] == pytest.approx(trajectories[1][3], abs=1e-12)
    assert trajectories[0][-1] == pytest.approx(trajectories[1][-1], abs=1e-4)


def test_arming_pair_holds_dec_when_fb_just_follows_ref():
    # FB 5 ps after REF, inside the blind time: the first FB edge still waits for the next REF edge
    params = linear_params(current=40e-6, stops=False)
    loop = Loop(params, FIN, vctrl_for(T + 5 * PS), time_s=1e-6)
    run(loop, 1)
    assert loop.history[0].error == pytest.approx(5 * PS - T, abs=0.01 * PS)
    assert loop.vctrl < loop.history[0].vctrl


def test_rail_flags():
    params = case_params()
    loop = Loop(params, FIN, 0.5, time_s=1e-6)
    flags = loop.cycle(0, 2, preset=False, pden=False)
    assert (flags.railhi, flags.railsr, flags.raillo) == (0, 1, 0)
    loop = Loop(params, FIN, 0.45, band=3, time_s=1e-6)
    flags = loop.cycle(3, 3, preset=False, pden=False)
    assert loop.vreg < params.vref_lo_v
    assert (flags.railsr, flags.raillo) == (1, 1)


def test_alive_toggles_every_32_periods_and_stops_with_the_clock():
    params = case_params()
    loop = Loop(params, FIN, 0.6, time_s=1e-6)
    levels = [loop.cycle(0, 2, False, True).alive for _ in range(16)]
    assert levels == [0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0]

    # Freeze the flags and let VCTRL leak during an outage
    loop.clock_on = False
    frozen = loop.flags
    vctrl = loop.vctrl
    after = [loop.cycle(0, 2, False, True) for _ in range(8)]
    assert all(flags == frozen for flags in after)
    assert loop.vctrl == pytest.approx(vctrl + 64 * params.leak_a * T / params.c_loop_f, rel=1e-6)


# Parameter checks

def test_params_round_trip():
    params = case_params()
    again = Params.from_json(params.to_json())
    assert again.bands[2].delay[-1] == params.bands[2].delay[-1]
    Loop(again, FIN, 0.6)


def test_missing_field_fails():
    table = json.loads(CASE.read_text())
    del table["c_loop_f"]
    with pytest.raises(TypeError):
        Params.from_json(json.dumps(table))


def test_garbled_text_fails():
    with pytest.raises(ValueError):
        Params.from_json(CASE.read_text()[:-20])


@pytest.mark.parametrize("name, value", [
    ("reg_pole_hz", math.nan), ("t_r_s", None), ("vdd", -0.7), ("follower_shift_v", None),
    ("interp_delay_s", math.nan), ("interp_delay_s", "30p"), ("follower_shift_slope_v", math.inf),
    ("follower_clock_hz", -2.4e9),
])
def test_bad_figure_fails(name, value):
    params = dataclasses.replace(case_params(), **{name: value})
    with pytest.raises(ValueError, match=name):
        Loop(params, FIN, 0.6)


def test_figures_left_out_survive_json():
    params = dataclasses.replace(case_params(), interp_delay_s=None, follower_shift_slope_v=None,
                                 follower_clock_hz=FIN)
    again = Params.from_json(params.to_json())
    assert again.interp_delay_s is None and again.follower_shift_slope_v is None
    assert again.follower_clock_hz == FIN
    Loop(again, FIN, 0.6)


def test_band_without_running_points_never_runs():
    # The line deck at ss_cold saw band 3 stop at every step, so the band must stay stopped and be passed over
    params = case_params()
    curve = params.bands[1]
    params.bands[1] = BandCurve(curve.vctrl, curve.vreg, np.full(curve.vctrl.size, np.nan))
    loop = Loop(params, FIN, 0.6, band=1)
    assert not loop.running
    assert Loop(params, FIN, 0.6, band=0).running
    assert accepted_band(dataclasses.replace(params, vref_sr_v=0.62), FIN)[0] == 2


def test_band_running_at_one_point_keeps_its_delay():
    params = case_params()
    curve = params.bands[3]
    delay = np.full(curve.vctrl.size, np.nan)
    delay[-1] = 600 * PS
    params.bands[3] = BandCurve(curve.vctrl, curve.vreg, delay)
    loop = Loop(params, FIN, params.preset_vctrl_v, band=3, time_s=1e-6)
    assert loop.delay == pytest.approx(600 * PS)
    assert math.isnan(loop.lines[3].delay_at(curve.vreg[-1] - 0.01, T))


def test_unknown_arming_fails():
    with pytest.raises(ValueError):
        Loop(case_params(), FIN, 0.6, armed="both")
