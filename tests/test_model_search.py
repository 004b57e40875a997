"""Band search tests"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import BandCurve, Params  # noqa: E402
from model.search import (CalibrationError, accepted_band, control_table, delta_sr_budget,  # noqa: E402
                          delta_sr_range, lock_point, reachable_long_starts)

CASE = ROOT / "tests/cases/model_params.json"
FIN = 2.4e9


def case_params(**changes):
    return dataclasses.replace(Params.from_json(CASE.read_text()), **changes)


def lock_vctrl(band, fin=FIN):
    # The case line has D = 300 ps (1 + 0.2 band) exp(-6 (VCTRL - 0.64))
    return 0.64 - math.log(1 / fin / (300e-12 * (1 + 0.2 * band))) / 6


def test_lock_point_follows_the_curve():
    (vctrl, vreg), _ = lock_point(case_params(), 0, FIN)
    assert vctrl == pytest.approx(lock_vctrl(0), abs=1e-3)
    assert vreg == pytest.approx(vctrl - 0.25, abs=1e-3)


@pytest.mark.parametrize("margin, band", [(-0.005, 0), (0.005, 1)], ids=["above threshold", "below threshold"])
def test_search_threshold_rejects_band_0(margin, band):
    params = case_params(vref_sr_v=lock_vctrl(0) + margin)
    assert accepted_band(params, FIN)[0] == band


@pytest.mark.parametrize("margin", [-0.005, 0.005], ids=["above VREG_LO", "below VREG_LO"])
def test_band_3_fails_on_raillo(margin):
    vreg = lock_vctrl(3) - 0.265
    params = case_params(vref_sr_v=0.69, vref_lo_v=vreg + margin)
    if margin < 0:
        band, vctrl, _ = accepted_band(params, FIN)
        assert band == 3
        assert vctrl == pytest.approx(lock_vctrl(3), abs=1e-3)
    else:
        with pytest.raises(CalibrationError, match="VREG_LO"):
            accepted_band(params, FIN)


def test_period_shorter_than_the_preset_fails():
    with pytest.raises(CalibrationError, match="preset delay"):
        accepted_band(case_params(), 5e9)


def test_line_stopping_short_of_the_period_fails():
    with pytest.raises(CalibrationError, match="stops"):
        accepted_band(case_params(vref_lo_v=0.0), 1.5e9)


def test_delta_sr_budget():
    budget = delta_sr_budget(case_params(preset_vctrl_v=0.66))

    # Adjacent bands differ by 1.2x in delay at S = 6 /V, and the next band starts at the preset 40 mV below VDD
    assert budget["band_step_v"] == pytest.approx(0.04 + math.log(1.2) / 6, abs=0.002)
    # The ripple takes the highest current among the codes the table gives the bands, 20 uA a code in the case
    highest = max(control_table()["icp_by_band"])
    assert budget["ripple_v"] == pytest.approx(20e-6 * (highest + 1) * 16e-12 / 1e-12, rel=0.01)
    assert budget["delta_sr_v"] == pytest.approx(budget["band_step_v"] + 0.020 + budget["ripple_v"])
    assert budget["delta_sr_in_use_v"] == pytest.approx(0.17)


def test_search_reaches_a_band_that_starts_long():
    # Band 3 starts at 335 ps from the preset, so at 3 GHz the search must stop in band 2 at 0.6785 V
    params = case_params()
    assert reachable_long_starts(params, 3.0e9, 0.70, 0.02) == [3]
    assert reachable_long_starts(params, 3.0e9, 0.65, 0.02) == []
    assert reachable_long_starts(params, 2.4e9, 0.70, 0.02) == []


def test_delta_sr_range():
    span = delta_sr_range(case_params(), [2.4e9, 3.0e9], margin=0.02)
    assert span["least_v"] == pytest.approx(0.7 - 0.6785 + 0.02, abs=0.0015)

    # Window bottoms of bands 0 to 2 sit where VREG = VREFLO, the highest at 0.48 V in band 2
    assert span["greatest_v"] == pytest.approx(0.7 - 0.48 - 0.02, abs=0.002)


def test_delta_sr_range_without_long_starts():
    assert delta_sr_range(case_params(), [2.4e9], margin=0.02)["least_v"] == 0.0


def test_control_table_reads():
    table = control_table()
    assert table["search_flag"] == ["railsr", "railsr", "railsr", "raillo"]


def test_garbled_control_table_fails(tmp_path):
    path = tmp_path / "control.toml"
    path.write_text('search_flag = ["railsr", "railhi"]\n')
    with pytest.raises(ValueError, match="search_flag"):
        control_table(path)
    path.write_text("search_flag = [\n")
    with pytest.raises(Exception):
        control_table(path)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="vref_sr_v"):
        accepted_band(case_params(vref_sr_v=None), FIN)


def test_band_running_at_one_point_is_never_accepted():
    params = case_params(vref_sr_v=0.69)
    curve = params.bands[3]
    for delay in (600e-12, 300e-12):
        params.bands[3] = BandCurve(curve.vctrl, curve.vreg, np.where(curve.vctrl == curve.vctrl[-1], delay, np.nan))
        with pytest.raises(CalibrationError, match="band 3"):
            accepted_band(params, FIN)


def test_follower_shift_moves_the_lock_point():
    # The case curves run at the tuning clock of 2.4 GHz, so a 3.2 GHz input adds the slope times ln(4/3)
    base = lock_point(case_params(), 0, 3.2e9)[0][0]
    moved = lock_point(case_params(follower_shift_v=0.010, follower_shift_slope_v=0.020), 0, 3.2e9)[0][0]
    assert moved - base == pytest.approx(0.010 + 0.020 * math.log(3.2 / 2.4), abs=1e-4)


def scalar_floor(line, period, top, step=0.001):
    """The scan one point at a time, as delay_at and vreg_at give it."""
    vctrl = top
    if not math.isfinite(line.delay_at(line.vreg_at(vctrl), period)):
        return None
    while vctrl - step >= 0 and math.isfinite(line.delay_at(line.vreg_at(vctrl - step), period)):
        vctrl -= step
    return vctrl


@pytest.mark.parametrize("band", range(4))
@pytest.mark.parametrize("fin", [1.2e9, 2.4e9, 3.2e9, 6e9])
@pytest.mark.parametrize("shift", [-0.05, 0.0, 0.03])
def test_running_floor_equals_the_point_by_point_scan(band, fin, shift):
    from model.loop import BandLine
    from model.search import running_floor
    params = case_params()
    line = BandLine(params.bands[band], params.tuning_clock_hz, params.vdd, shift)
    for top in (0.0, 0.0004, 0.2, 0.45, params.preset_vctrl_v, 0.69, 0.8):
        assert running_floor(line, 1 / fin, top) == scalar_floor(line, 1 / fin, top)


def test_running_floor_of_a_stopped_band_equals_the_point_by_point_scan():
    from model.loop import BandLine
    from model.search import running_floor
    params = case_params()
    curve = params.bands[1]
    delay = curve.delay.copy()
    delay[: delay.size // 2] = np.nan
    line = BandLine(dataclasses.replace(curve, delay=delay), params.tuning_clock_hz, params.vdd)
    assert line.stopped
    for fin in (1.2e9, 2.4e9, 3.2e9):
        for top in (0.3, 0.5, 0.69):
            assert running_floor(line, 1 / fin, top) == scalar_floor(line, 1 / fin, top)


def test_running_floor_of_a_band_running_at_every_point_equals_the_point_by_point_scan():
    from model.loop import BandLine
    from model.search import running_floor
    params = case_params()
    curve = params.bands[2]
    running = np.isfinite(curve.delay)
    delay = np.interp(curve.vreg, curve.vreg[running], curve.delay[running])
    line = BandLine(dataclasses.replace(curve, delay=delay), params.tuning_clock_hz, params.vdd)
    assert not line.stopped
    floors = [running_floor(line, 1 / fin, 0.69) for fin in (0.6e9, 1.2e9, 2.4e9, 3.2e9)]
    assert floors == [scalar_floor(line, 1 / fin, 0.69) for fin in (0.6e9, 1.2e9, 2.4e9, 3.2e9)]
    assert len(set(floors)) > 1
