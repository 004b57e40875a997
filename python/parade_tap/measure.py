"""Waveform measurements"""

import math

import numpy as np

EDGES = ("rise", "fall", "both")


def as_vector(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as garbled:
        raise ValueError(f"{name} is not numeric") from garbled
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def as_scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as garbled:
        raise ValueError(f"{name} is not a number") from garbled
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive")
    return number


def as_count(value, name):
    try:
        whole = not isinstance(value, bool) and int(value) == value and value >= 1
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise ValueError(f"{name} must be a whole number of at least 1")
    return int(value)


def require_increasing(array, name):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def as_edges(values, name, minimum=1):
    array = as_vector(values, name, minimum)
    require_increasing(array, name)
    return array


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level, rising, falling or both."""
    if edge not in EDGES:
        raise ValueError(f"unknown edge {edge!r}, use one of {EDGES}")
    t = as_vector(t, "time", 2)
    v = as_vector(v, "signal", 2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, signal has {v.size}")
    require_increasing(t, "time")
    level = as_scalar(level, "level")

    # Classify samples at the level as high so that rises and falls alternate
    high = v >= level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    # Interpolate between the two samples
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def diff_crossings(t, p, n, edge="rise"):
    """Crossings of the pair p - n through zero, a rise being p going above n."""
    p = as_vector(p, "true signal", 2)
    n = as_vector(n, "complement signal", 2)
    if p.size != n.size:
        raise ValueError(f"true signal has {p.size} points, complement has {n.size}")
    return crossings(t, p - n, 0.0, edge)


def edges_between(edges, start, stop):
    """The edges from start to stop, both ends included."""
    edges = as_edges(edges, "edges", 0)
    start = as_scalar(start, "start")
    stop = as_scalar(stop, "stop")
    if stop <= start:
        raise ValueError("stop must follow start")
    return edges[(edges >= start) & (edges <= stop)]


def delay_errors(p0_edges, p8_edges, period):
    """D - T per cycle, each P8 edge less its nearest P0 edge (ties to the later).

    P8 edges past the last P0 edge have no partner, so trim them first with edges_between.
    """
    p0 = as_edges(p0_edges, "P0 edges")
    p8 = as_edges(p8_edges, "P8 edges")
    period = as_scalar(period, "period", positive=True)

    # Pair every P8 edge with its nearest P0 edge, ties to the later one
    later = np.searchsorted(p0, p8, side="left")
    earlier = later - 1
    later_time = np.where(later < p0.size, p0[np.minimum(later, p0.size - 1)], np.inf)
    earlier_time = np.where(earlier >= 0, p0[np.maximum(earlier, 0)], -np.inf)
    take_later = (later_time - p8) <= (p8 - earlier_time)
    errors = p8 - np.where(take_later, later_time, earlier_time)

    # Reject a pairing that could belong to the next cycle
    worst = np.max(np.abs(errors))
    if worst > period / 2:
        raise ValueError(
            f"a P8 edge lies {worst * 1e12:.1f} ps from its nearest P0 edge, "
            f"more than half the {period * 1e12:.1f} ps period"
        )
    return errors


def settled(errors, window=20, tolerance=5e-12, spread=1e-12) -> bool:
    """True when the last window errors lie within +-tolerance and span less than spread."""
    errors = as_vector(errors, "errors")
    window = as_count(window, "window")
    tolerance = as_scalar(tolerance, "tolerance", positive=True)
    spread = as_scalar(spread, "spread", positive=True)
    if errors.size < window:
        return False
    last = errors[-window:]
    return bool(np.all(np.abs(last) <= tolerance) and np.ptp(last) < spread)


def static_error(errors, window=20) -> float:
    """Signed mean of the last window errors."""
    window = as_count(window, "window")
    errors = as_vector(errors, "errors", window)
    return float(np.mean(errors[-window:]))


def spacing_errors(tap_edges, period):
    """The 8 signed spacing errors of the edges P0 to P7 and the next P0."""
    edges = as_vector(tap_edges, "tap edges")
    if edges.size != 9:
        raise ValueError(f"needs 9 tap edges (P0 to P7 and the next P0), got {edges.size}")
    require_increasing(edges, "tap edges")
    period = as_scalar(period, "period", positive=True)
    return np.diff(edges) - period / 8


def worst_spacing_error(tap_edges, period) -> float:
    """Largest magnitude among the spacing errors."""
    return float(np.max(np.abs(spacing_errors(tap_edges, period))))


def decay_bandwidth(errors, f_ref, noise=0.0) -> float:
    """First-order bandwidth in Hz from the decay of the error after a step.

    The fit stops at 5 % of the first error, or at three times noise where that is higher.
    """
    errors = as_vector(errors, "errors")
    f_ref = as_scalar(f_ref, "reference frequency", positive=True)
    noise = as_scalar(noise, "noise")
    if noise < 0:
        raise ValueError("noise must not be negative")
    if errors[0] == 0:
        raise ValueError("the first error is zero, no step to follow")

    # Keep the samples ahead of the noise floor
    floor = max(0.05 * abs(errors[0]), 3 * noise)
    below = np.flatnonzero(np.abs(errors) < floor)
    usable = errors[: below[0]] if below.size else errors
    if np.any(np.sign(usable) != np.sign(errors[0])):
        raise ValueError("the error changes sign before it decays to the floor")
    if usable.size < 4:
        raise ValueError(f"only {usable.size} samples above the floor of {floor:.3g}, needs 4")

    # Fit the decay ratio per period
    n = np.arange(usable.size)
    slope = np.polyfit(n, np.log(np.abs(usable)), 1)[0]
    if slope >= 0:
        raise ValueError(f"the error does not decay (ratio {math.exp(slope):.4f} per period)")
    return f_ref * (-slope) / (2 * math.pi)


def window_curve(vctrl, delay, vl, vh, band, stopped=False):
    """The curve cut to [vl, vh]. A stopped band, whose line passed no edge below its last point, is cut there."""
    vctrl = as_vector(vctrl, f"band {band} VCTRL", 2)
    delay = as_vector(delay, f"band {band} delay", 2)
    if vctrl.size != delay.size:
        raise ValueError(f"band {band}: {vctrl.size} VCTRL points, {delay.size} delays")
    require_increasing(vctrl, f"band {band} VCTRL")
    if stopped and vl < vctrl[0] < vh:
        vl = float(vctrl[0])
    if vctrl[0] > vl or vctrl[-1] < vh:
        raise ValueError(
            f"band {band} spans {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, "
            f"not the window {vl:.3f} to {vh:.3f} V"
        )

    # Cut the curve at the window ends
    inside = (vctrl > vl) & (vctrl < vh)
    v = np.concatenate([[vl], vctrl[inside], [vh]])
    d = np.concatenate([[np.interp(vl, vctrl, delay)], delay[inside], [np.interp(vh, vctrl, delay)]])
    if np.any(d <= 0):
        raise ValueError(f"band {band} has a delay at or below zero")
    if np.any(np.diff(d) >= 0):
        raise ValueError(f"band {band}: delay does not fall steadily as VCTRL rises")
    return v, d


def vctrl_at(v, d, delay):
    # Extend the end segments so that a gap between bands maps to a signed length
    if delay > d[0]:
        return v[0] + (delay - d[0]) * (v[1] - v[0]) / (d[1] - d[0])
    if delay < d[-1]:
        return v[-1] + (delay - d[-1]) * (v[-1] - v[-2]) / (d[-1] - d[-2])
    return float(np.interp(delay, d[::-1], v[::-1]))


def band_summary(curves, vl, vh, stopped=()) -> dict:
    """Frequency range and least adjacent band overlap over the control window [vl, vh].

    A band in stopped has a line that stops below its lowest point, so only its measured part counts.
    That part covers fewer delays than the band does, so fmin and the overlap come out pessimistic.
    """
    if not curves:
        raise ValueError("no band curves")
    vl = as_scalar(vl, "window low end")
    vh = as_scalar(vh, "window high end")
    if vh <= vl:
        raise ValueError("the window high end must be above its low end")
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"needs two or more consecutive band numbers, got {bands}")

    # Cut every curve to the window
    windowed = {}
    for band in bands:
        try:
            vctrl, delay = curves[band]
        except (TypeError, ValueError) as garbled:
            raise ValueError(f"band {band} is not a (VCTRL, delay) pair") from garbled
        windowed[band] = window_curve(vctrl, delay, vl, vh, band, band in stopped)
    ranges = {band: (float(d[-1]), float(d[0])) for band, (v, d) in windowed.items()}

    # Map the shared delays of each adjacent pair back to VCTRL
    overlaps = {}
    for band in bands[:-1]:
        upper = band + 1
        shortest = max(ranges[band][0], ranges[upper][0])
        longest = min(ranges[band][1], ranges[upper][1])
        lengths = [
            vctrl_at(*windowed[b], shortest) - vctrl_at(*windowed[b], longest)
            for b in (band, upper)
        ]
        overlaps[band] = float(100 * min(lengths) / (vh - vl))

    return {
        "fmin_ghz": 1e-9 / max(high for low, high in ranges.values()),
        "fmax_ghz": 1e-9 / min(low for low, high in ranges.values()),
        "overlap_pct": min(overlaps.values()),
        "ranges": ranges,
        "overlaps_pct": overlaps,
    }


def ratio_of_periods(t_in_edges, t_out_edges) -> float:
    """Mean output period over mean input period, across whole output periods."""
    t_out = as_edges(t_out_edges, "output edges", 2)
    t_in = as_edges(t_in_edges, "input edges", 2)

    # Average the input over the span of whole output periods
    output_period = (t_out[-1] - t_out[0]) / (t_out.size - 1)
    span = t_in[(t_in >= t_out[0]) & (t_in <= t_out[-1])]
    if span.size < 2:
        raise ValueError("fewer than 2 input edges within the output periods")
    input_period = (span[-1] - span[0]) / (span.size - 1)
    return float(output_period / input_period)


def settling_time(t, v, start, tolerance=0.01) -> float:
    """Time from start until v stays within a fraction tolerance of its final value."""
    t = as_vector(t, "time", 2)
    v = as_vector(v, "signal", 2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, signal has {v.size}")
    require_increasing(t, "time")
    start = as_scalar(start, "start time")
    tolerance = as_scalar(tolerance, "tolerance", positive=True)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:.4g} s is outside the waveform")
    if v[-1] == 0:
        raise ValueError("the final value is zero, no relative band")

    # Find the last sample after start outside the band
    outside = np.abs(v - v[-1]) >= tolerance * abs(v[-1])
    late = np.flatnonzero(outside & (t > start))
    return float(t[late[-1]] - start) if late.size else 0.0


def following_delays(starts, edges, limit=math.inf):
    """For every start, the time to the first edge after it, within limit."""
    starts = as_edges(starts, "start edges")
    edges = as_edges(edges, "edges", 0)
    delays = []
    for start in starts:
        later = edges[(edges > start) & (edges < start + limit)]
        if later.size == 0:
            raise ValueError(f"no edge follows the start at {start:.4g} s")
        delays.append(later[0] - start)
    return np.array(delays)


def period_ratios(t_in_edges, t_out_edges):
    """Input periods in every single output period."""
    t_out = as_edges(t_out_edges, "output edges", 2)
    return np.array([ratio_of_periods(t_in_edges, t_out[k:k + 2]) for k in range(t_out.size - 1)])


def judged_ratio(t_in_edges, t_out_edges, steady=0.01):
    """Mean division ratio, or the single period farthest from it when periods differ by more than steady."""
    steady = as_scalar(steady, "steady band", positive=True)
    mean = ratio_of_periods(t_in_edges, t_out_edges)
    each = period_ratios(t_in_edges, t_out_edges)
    if np.ptp(each) > steady:
        return float(each[np.argmax(np.abs(each - mean))]), each
    return mean, each


def preset_vctrl(vctrl, delay, target) -> float:
    """VCTRL at which a delay curve falling with VCTRL equals target, by linear interpolation."""
    vctrl = as_vector(vctrl, "VCTRL", 2)
    delay = as_vector(delay, "delay", 2)
    if vctrl.size != delay.size:
        raise ValueError(f"{vctrl.size} VCTRL points, {delay.size} delays")
    target = as_scalar(target, "target delay")

    # Order by VCTRL and require a steady fall
    order = np.argsort(vctrl)
    vctrl, delay = vctrl[order], delay[order]
    require_increasing(vctrl, "VCTRL")
    if np.any(np.diff(delay) >= 0):
        raise ValueError("delay does not fall steadily as VCTRL rises")
    if not delay[-1] <= target <= delay[0]:
        raise ValueError(
            f"target {target:.4g} s is outside the curve, {delay[-1]:.4g} to {delay[0]:.4g} s"
        )
    return float(np.interp(target, delay[::-1], vctrl[::-1]))


def logic_level(t, v, when, vdd) -> int:
    """1 when v is above VDD/2 at a time, 0 when below, ValueError when within 10 % of VDD/2."""
    t = as_vector(t, "time", 2)
    v = as_vector(v, "signal", 2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, signal has {v.size}")
    require_increasing(t, "time")
    when = as_scalar(when, "time of reading")
    vdd = as_scalar(vdd, "VDD", positive=True)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:.4g} s is outside the waveform, {t[0]:.4g} to {t[-1]:.4g} s")
    level = float(np.interp(when, t, v))
    if abs(level - vdd / 2) <= 0.1 * vdd / 2:
        raise ValueError(f"{level:.3f} V at {when:.4g} s is neither high nor low")
    return int(level > vdd / 2)


def stage_delay(t, vin, vout, swing, start) -> float:
    """Mean delay between the zero crossings of two differential signals after start, or NaN.

    NaN means the output or input does not swing to 0.8 of +-swing, a stage that has stopped.
    """
    t = as_vector(t, "time", 2)
    vin = as_vector(vin, "input", 2)
    vout = as_vector(vout, "output", 2)
    if not t.size == vin.size == vout.size:
        raise ValueError(f"time has {t.size} points, input {vin.size}, output {vout.size}")
    swing = as_scalar(swing, "swing", positive=True)
    start = as_scalar(start, "start time")
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than 2 samples after the start time")
    if np.ptp(vout[keep]) < 1.6 * swing or np.ptp(vin[keep]) < 1.6 * swing:
        return math.nan

    # Average the rising and falling delays
    means = []
    for edge in ("rise", "fall"):
        ins = crossings(t, vin, 0.0, edge)
        outs = crossings(t, vout, 0.0, edge)
        delays = []
        for time in ins[ins >= start]:
            later = outs[outs > time]
            if later.size:
                delays.append(later[0] - time)
        if not delays:
            return math.nan
        means.append(np.mean(delays))
    return float(np.mean(means))
