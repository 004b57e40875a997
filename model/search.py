"""Band search on the fitted curves"""

import math
import tomllib
from pathlib import Path

import numpy as np

from model.loop import BandLine, check_params

CONTROL = Path(__file__).resolve().parent / "control.toml"

# Three sigma of rail comparator offset, as the input pairs are sized
COMPARATOR_OFFSET_V = 0.020

SCAN_STEP_V = 0.001


class CalibrationError(Exception):
    """The search would end in CAL_FAIL."""


def control_table(path=CONTROL):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    flags = table.get("search_flag")
    if not isinstance(flags, list) or len(flags) != 4 or not set(flags) <= {"railsr", "raillo"}:
        raise ValueError(f"{path}: search_flag must list railsr or raillo for each of the 4 bands")
    return table


def running_floor(line, period, top):
    """Lowest VCTRL at which the line still runs, scanning down from top."""
    vctrl = top
    if not math.isfinite(line.delay_at(line.vreg_at(vctrl), period)):
        return None
    while vctrl - SCAN_STEP_V >= 0 and math.isfinite(line.delay_at(line.vreg_at(vctrl - SCAN_STEP_V), period)):
        vctrl -= SCAN_STEP_V
    return vctrl


def lock_point(params, band, fin_hz):
    """Settled VCTRL and VREG at which the band's delay is one period, or the reason there is none."""
    line = BandLine(params.bands[band], params.tuning_clock_hz, params.vdd)
    period = 1 / fin_hz
    top = params.preset_vctrl_v
    delay = lambda vctrl: line.delay_at(line.vreg_at(vctrl), period)  # noqa: E731

    # The loop only lengthens the line from the preset
    floor = running_floor(line, period, top)
    if floor is None:
        return None, f"band {band} line does not run at the preset"
    if delay(top) > period:
        return None, f"band {band} preset delay {delay(top) * 1e12:.1f} ps is longer than the period"
    if delay(floor) < period:
        return None, f"band {band} line stops at {delay(floor) * 1e12:.1f} ps, short of the period"

    # Bisect on the falling delay
    low, high = floor, top
    for _ in range(60):
        middle = (low + high) / 2
        if delay(middle) > period:
            low = middle
        else:
            high = middle
    vctrl = (low + high) / 2
    return (vctrl, line.vreg_at(vctrl)), ""


def accepted_band(params, fin_hz, control=None):
    """Band the search accepts at an input frequency, with its lock VCTRL and VREG."""
    check_params(params)
    flags = (control or control_table())["search_flag"]
    reasons = []
    for band in range(4):
        point, reason = lock_point(params, band, fin_hz)
        if point is None:
            reasons.append(reason)
            continue
        vctrl, vreg = point
        flagged = {"railsr": vctrl < params.vref_sr_v, "raillo": vreg < params.vref_lo_v}[flags[band]]
        if not flagged:
            return band, vctrl, vreg
        if flags[band] == "railsr":
            reasons.append(f"band {band} locks at VCTRL {vctrl:.4f} V, below the search threshold "
                           f"{params.vref_sr_v:.4f} V")
        else:
            reasons.append(f"band {band} locks at VREG {vreg:.4f} V, below VREG_LO {params.vref_lo_v:.4f} V")
    raise CalibrationError(f"calibration fails at {fin_hz / 1e9:.3f} GHz: " + "; ".join(reasons))


def curve_vctrl(curve, delay):
    """VCTRL at which a band curve, as taken, has a given delay."""
    running = np.isfinite(curve.delay)
    v, d = curve.vctrl[running], curve.delay[running]
    if not d[-1] <= delay <= d[0]:
        return None
    return float(np.interp(delay, d[::-1], v[::-1]))


def delta_sr_budget(params, control=None):
    """Least search margin below VDD: the VCTRL step between adjacent bands at the top, offset and ripple."""
    check_params(params)
    icp_by_band = (control or control_table())["icp_by_band"]
    steps = []
    for band in range(3):
        upper = params.bands[band + 1]
        running = np.isfinite(upper.delay)
        top = min(float(upper.vctrl[running][-1]), params.vref_hi_v)
        delay = float(np.exp(np.interp(top, upper.vctrl[running], np.log(upper.delay[running]))))
        below = curve_vctrl(params.bands[band], delay)
        if below is None:
            raise ValueError(f"band {band} does not reach the delay of band {band + 1} at its top")
        steps.append(top - below)

    # Ripple of VCTRL from the pulses of a locked period
    ripples = []
    for band, code in enumerate(icp_by_band):
        pump = params.pump[code]
        top = min(float(params.bands[band].vctrl[-1]), params.vref_hi_v)
        current = max(np.interp(top, pump.vctrl, pump.i_up), np.interp(top, pump.vctrl, pump.i_dn))
        ripples.append(current * (abs(params.pfd_offset_s) + params.overlap_s) / params.c_loop_f)
    step, ripple = max(steps), max(ripples)
    return {
        "band_step_v": step,
        "offset_v": COMPARATOR_OFFSET_V,
        "ripple_v": ripple,
        "delta_sr_v": step + COMPARATOR_OFFSET_V + ripple,
        "delta_sr_in_use_v": params.vdd - params.vref_sr_v,
    }
