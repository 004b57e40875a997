"""Band search on the fitted curves"""

import math
import tomllib
from pathlib import Path

import numpy as np

from model.loop import BandLine, check_params, follower_shift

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
    if not math.isfinite(line.delay_at(line.vreg_at(top), period)):
        return None

    # The scan steps down by repeated subtraction; its points are judged at once, and the scan stops before the
    # first at which the line stops
    steps = [top]
    while steps[-1] - SCAN_STEP_V >= 0:
        steps.append(steps[-1] - SCAN_STEP_V)
    runs = line.runs_at(line.vregs_at(steps[1:]), period)
    stopped = np.flatnonzero(~runs)
    return steps[stopped[0]] if stopped.size else steps[-1]


def lock_point(params, band, fin_hz):
    """Settled VCTRL and VREG at which the band's delay is one period, or the reason there is none."""
    line = BandLine(params.bands[band], params.tuning_clock_hz, params.vdd, follower_shift(params, fin_hz))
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
    """Least search margin below VDD from the band curves: the step to the next band, offset and ripple.

    The next band starts at the preset, so the step runs from VDD down to the VCTRL at which the band below has
    the delay that the next band has at the preset.
    """
    check_params(params)
    icp_by_band = (control or control_table())["icp_by_band"]
    steps = []
    for band in range(3):
        upper = BandLine(params.bands[band + 1], params.tuning_clock_hz, params.vdd)
        delay = upper.delay_at(upper.vreg_at(params.preset_vctrl_v), math.inf)

        # A band whose line stops at the preset has no start delay to step to
        if not math.isfinite(delay):
            continue
        below = curve_vctrl(params.bands[band], delay)
        if below is None:
            raise ValueError(f"band {band} does not reach the delay of band {band + 1} at the preset")
        steps.append(params.vdd - below)

    # Ripple of VCTRL from the pulses of a locked period
    ripples = []
    for band, code in enumerate(icp_by_band):
        pump = params.pump[code]
        top = min(float(params.bands[band].vctrl[-1]), params.vref_hi_v)
        current = max(np.interp(top, pump.vctrl, pump.i_up), np.interp(top, pump.vctrl, pump.i_dn))
        ripples.append(current * (abs(params.pfd_offset_s) + params.overlap_s) / params.c_loop_f)
    if not steps:
        raise ValueError("no band above 0 runs at the preset")
    step, ripple = max(steps), max(ripples)
    return {
        "band_step_v": step,
        "offset_v": COMPARATOR_OFFSET_V,
        "ripple_v": ripple,
        "delta_sr_v": step + COMPARATOR_OFFSET_V + ripple,
        "delta_sr_in_use_v": params.vdd - params.vref_sr_v,
    }


def reachable_long_starts(params, fin_hz, vref_sr, margin, points=None):
    """Bands that the search can reach at an input frequency although their preset delay is longer than T.

    A band below 3 may be rejected when its lock VCTRL lies less than the margin above the threshold, or when it
    has no lock point at all, so the search may go on to the next band. points, when given, holds lock_point's
    answers by band and frequency, since they do not depend on the threshold.
    """
    found = []
    for band in range(4):
        if points is None:
            point, reason = lock_point(params, band, fin_hz)
        else:
            if (band, fin_hz) not in points:
                points[band, fin_hz] = lock_point(params, band, fin_hz)
            point, reason = points[band, fin_hz]
        if point is None and "preset delay" in reason:
            found.append(band)
        if band == 3 or (point is not None and point[0] >= vref_sr + margin):
            break
    return found


def delta_sr_range(params, frequencies, margin=None, step=SCAN_STEP_V):
    """Least and greatest Δ_SR below VDD for the search over the input frequencies.

    The least keeps every band that the search can reach starting short of a period, with the comparator offset
    and the ripple as margin. The greatest keeps the threshold that margin above the bottom of the window of
    bands 0 to 2, where VREG reaches VREFLO.
    """
    check_params(params)
    if margin is None:
        margin = COMPARATOR_OFFSET_V + delta_sr_budget(params)["ripple_v"]
    least = None
    delta = 0.0
    points = {}
    while delta < params.vdd:
        vref_sr = params.vdd - delta
        if not any(reachable_long_starts(params, fin, vref_sr, margin, points) for fin in frequencies):
            least = delta
            break
        delta += step
    if least is None:
        raise ValueError("no search threshold keeps every reachable band short of a period")
    bottoms = [float(np.interp(params.vref_lo_v, curve.vreg, curve.vctrl))
               for band, curve in params.bands.items() if band < 3]
    greatest = params.vdd - max(bottoms) - margin
    return {"least_v": least, "greatest_v": greatest, "margin_v": margin}
