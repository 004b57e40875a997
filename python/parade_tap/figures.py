"""Block bench figures"""

import numpy as np
from scipy.optimize import curve_fit

from parade_tap import measure
from parade_tap.measure import as_scalar, as_vector


# Phase detector and pump

def charge_per_cycle(t, vctrl, first, period, cycles, skip=1):
    """Steady VCTRL step a cycle, from an exponential fit to the steps after the first skip cycles.

    The first FB edge after arming leaves DEC high for a whole period, and the replica loop and
    idle buffer recover from that over many cycles, so a plain mean of the steps reads high.
    """
    t = as_vector(t, "time", 2)
    vctrl = as_vector(vctrl, "VCTRL", 2)
    if t.size != vctrl.size:
        raise ValueError(f"time has {t.size} points, VCTRL has {vctrl.size}")
    measure.require_increasing(t, "time")
    first = as_scalar(first, "first edge")
    period = as_scalar(period, "period", positive=True)
    cycles = measure.as_count(cycles, "cycles")
    if cycles - 1 - skip < 4:
        raise ValueError(f"{cycles} cycles leave fewer than 4 steps to fit")
    middles = first + (np.arange(cycles) + 0.5) * period
    if middles[0] < t[0] or middles[-1] > t[-1]:
        raise ValueError("the cycles run past the waveform")

    # Sample mid-cycle and fit the steps
    samples = np.interp(middles, t, vctrl)
    steps = np.diff(samples)[skip:]
    index = np.arange(steps.size, dtype=float)

    def model(i, steady, start, tau):
        return steady + start * np.exp(-i / tau)

    try:
        (steady, _, _), _ = curve_fit(model, index, steps, p0=(steps[-1], steps[0] - steps[-1], 4.0),
                                      maxfev=5000)
    except RuntimeError:
        steady = np.mean(steps[-4:])
    return float(steady)


def zero_charge_offset(offsets, charges):
    """Phase offset of zero net charge, by interpolation in a rising sweep."""
    offsets = as_vector(offsets, "offsets", 2)
    charges = as_vector(charges, "charges", 2)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets, {charges.size} charges")
    measure.require_increasing(offsets, "offsets")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("net charge is not monotonic in the phase offset")
    if not charges[0] < 0 < charges[-1]:
        raise ValueError("net charge does not cross zero inside the offset sweep")
    return float(np.interp(0.0, charges, offsets))


def charge_gain(offsets, charges, within=None):
    """Slope of a line fit of charge against offset, over |offset| <= within when given."""
    offsets = as_vector(offsets, "offsets", 2)
    charges = as_vector(charges, "charges", 2)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets, {charges.size} charges")
    if within is not None:
        near = np.abs(offsets) <= within + 1e-9
        offsets, charges = offsets[near], charges[near]
        if offsets.size < 2:
            raise ValueError(f"fewer than 2 offsets within {within:g}")
    return float(np.polyfit(offsets, charges, 1)[0])


def arming_ok(dec_widths, inc_widths, expected):
    """True when the second DEC pulse lasts about expected and no INC pulse exceeds half of it."""
    expected = as_scalar(expected, "expected width", positive=True)
    dec = as_vector(dec_widths, "DEC widths", 0)
    inc = as_vector(inc_widths, "INC widths", 0)
    if dec.size < 2:
        return False
    return bool(abs(dec[1] - expected) <= 0.5 * expected and np.all(inc <= 0.5 * expected))


def edges_taken(fb_pulses, dec_pulses, after, long_width):
    """FB pulses after a time, DEC pulses longer than long_width, and whether all but one FB edge gave one."""
    fb = np.asarray(fb_pulses, dtype=float).reshape(-1, 2)
    dec = np.asarray(dec_pulses, dtype=float).reshape(-1, 2)
    fb_count = int(np.count_nonzero(fb[:, 0] > after))
    dec_count = int(np.count_nonzero(dec[:, 1] > long_width))
    return dec_count, fb_count, dec_count >= fb_count - 1


def current_mismatch(v_up, up, v_down, down, low, high):
    """Mid-window currents and the worst signed up/down mismatch over [low, high]."""
    v_up = as_vector(v_up, "up VCTRL", 2)
    up = np.abs(as_vector(up, "up current", 2))
    v_down = as_vector(v_down, "down VCTRL", 2)
    down = np.abs(as_vector(down, "down current", 2))
    if v_up.size != up.size or v_down.size != down.size:
        raise ValueError("a current sweep and its VCTRL differ in length")
    measure.require_increasing(v_up, "up VCTRL")
    measure.require_increasing(v_down, "down VCTRL")
    if high <= low:
        raise ValueError("the window high end must be above its low end")

    # Compare both currents on the up sweep's points
    down = np.interp(v_up, v_down, down)
    window = (v_up >= low - 1e-9) & (v_up <= high + 1e-9)
    if not window.any():
        raise ValueError("no sweep point inside the window")
    mismatch = (up - down) / (0.5 * (up + down))
    worst = int(np.argmax(np.abs(mismatch[window])))
    middle = int(np.argmin(np.abs(v_up - 0.5 * (low + high))))
    return {
        "up": float(up[middle]),
        "down": float(down[middle]),
        "mismatch": float(mismatch[window][worst]),
        "at": float(v_up[window][worst]),
        "collapsed": bool(up[window].min() < 0.5 * up[middle] or down[window].min() < 0.5 * down[middle]),
    }


# Restorer and samplers

def restorer_timing(t, rp, rn, rck, q, qb, ref, fb, vdd, period):
    """Longest delay from a P0 crossing to the sampler decision, and the FB less REF skew of largest size."""
    period = as_scalar(period, "period", positive=True)
    half = as_scalar(vdd, "VDD", positive=True) / 2
    inputs = measure.diff_crossings(t, rp, rn, "rise")
    inputs = inputs[inputs > 3 * period]
    if inputs.size < 3:
        raise ValueError("fewer than three P0 edges")
    clock_edges = measure.crossings(t, rck, half, "fall")
    q_edges = np.sort(np.concatenate([measure.crossings(t, q, half, "rise"),
                                      measure.crossings(t, qb, half, "rise")]))
    ref_edges = measure.crossings(t, ref, half, "rise")
    fb_edges = measure.crossings(t, fb, half, "rise")

    # Time every edge after the line has settled
    delays, skews = [], []
    for start in inputs[:-1]:
        later = [edges[edges > start] for edges in (clock_edges, q_edges, ref_edges, fb_edges)]
        if not all(edges.size for edges in later):
            raise ValueError(f"an output missed the edge at {start * 1e12:.0f} ps")
        decision = later[1][0] - start
        if decision > period / 2:
            raise ValueError(f"no sampler decision within half a period of {start * 1e12:.0f} ps")
        delays.append(decision)
        skews.append(later[3][0] - later[2][0])
    return max(delays), max(skews, key=abs)


def decision_times(t, clock, q, qb, vdd, evaluate_low, steps, period):
    """Time from each evaluation edge to the first Q or QB rise, None where there is none.

    Raises ValueError when an output edge follows a reset edge or Q reads the wrong sign.
    """
    t = as_vector(t, "time", 2)
    period = as_scalar(period, "period", positive=True)
    half = as_scalar(vdd, "VDD", positive=True) / 2
    evaluate = measure.crossings(t, clock, half, "fall" if evaluate_low else "rise")
    reset = measure.crossings(t, clock, half, "rise" if evaluate_low else "fall")
    outputs = np.sort(np.concatenate([measure.crossings(t, q, half, "rise"),
                                      measure.crossings(t, qb, half, "rise")]))
    if evaluate.size < len(steps):
        raise ValueError(f"{evaluate.size} evaluation edges for {len(steps)} decisions")

    # Every output edge must follow an evaluation edge, never a reset edge
    outputs = outputs[outputs > evaluate[0]]
    for edge in outputs:
        before = evaluate[evaluate < edge]
        resets = reset[reset < edge]
        if before.size == 0 or (resets.size and resets[-1] > before[-1]):
            raise ValueError(f"output edge at {edge * 1e12:.0f} ps follows the reset edge")

    # Time each decision and check its sign
    q = as_vector(q, "Q", 2)
    results = []
    for k, step in enumerate(steps):
        start = evaluate[k]
        after = outputs[(outputs > start) & (outputs < start + period / 2)]
        settle = np.searchsorted(t, start + period * 0.45)
        if settle >= t.size:
            raise ValueError(f"decision {k} is cut off by the end of the waveform")
        q_high = q[settle] > half
        if q_high != (step > 0):
            raise ValueError(f"decision {k} ({step * 1e3:+g} mV) read Q {'high' if q_high else 'low'}")
        results.append(float(after[0] - start) if after.size else None)
    return results


# Interpolator

def code_delays(outputs, references, codes, start, window, settle_periods, period):
    """Mean delay from a reference edge to the next output edge in each code's window."""
    outputs = as_vector(outputs, "output edges", 0)
    references = as_vector(references, "reference edges", 0)
    delays = []
    for code in range(measure.as_count(codes, "codes")):
        begin = start + code * window + settle_periods * period
        end = start + (code + 1) * window - period / 2
        picked = []
        for reference in references[(references >= begin - period / 2) & (references < end)]:
            following = outputs[(outputs > reference) & (outputs < reference + period)]
            if following.size:
                picked.append(following[0] - reference)
        if not picked:
            raise ValueError(f"no CKOUT edge for code {code}")
        delays.append(np.mean(picked))
    return np.array(delays)


def linearity(delays):
    """Steps between codes and the endpoint INL of a delay sweep."""
    delays = as_vector(delays, "delays", 2)
    steps = np.diff(delays)
    line = delays[0] + (delays[-1] - delays[0]) * np.arange(delays.size) / (delays.size - 1)
    return steps, float(np.max(np.abs(delays - line)))


# Input buffer and clock detector

def buffer_timing(t, ckin, ck, ckb, vdd, start, stop):
    """Mean CKIN-to-CK delay, CKB less CK crossing skews and CK 20-80 % rise time."""
    half = as_scalar(vdd, "VDD", positive=True) / 2
    inputs = measure.crossings(t, ckin, half, "rise")
    inputs = inputs[(inputs > start) & (inputs < stop)]
    if inputs.size == 0:
        raise ValueError("no CKIN edge between start and stop")
    ck_rise = measure.crossings(t, ck, half, "rise")
    ck_fall = measure.crossings(t, ck, half, "fall")
    ckb_fall = measure.crossings(t, ckb, half, "fall")
    ckb_rise = measure.crossings(t, ckb, half, "rise")
    low = measure.crossings(t, ck, 0.2 * vdd, "rise")
    high = measure.crossings(t, ck, 0.8 * vdd, "rise")

    rises = inputs + measure.following_delays(inputs, ck_rise)
    falls = rises + measure.following_delays(rises, ck_fall)
    begins = inputs + measure.following_delays(inputs, low)
    return {
        "delay": float(np.mean(rises - inputs)),
        "skew_rise": float(np.mean(inputs + measure.following_delays(inputs, ckb_fall) - rises)),
        "skew_fall": float(np.mean(rises + measure.following_delays(rises, ckb_rise) - falls)),
        "edge": float(np.mean(measure.following_delays(begins, high))),
    }


def detector_response(t, clock, loss, vdd, settle):
    """Peak of CKLOSS while the clock runs and the time from its last edge until CKLOSS rises."""
    t = as_vector(t, "time", 2)
    loss = as_vector(loss, "CKLOSS", 2)
    half = as_scalar(vdd, "VDD", positive=True) / 2
    edges = measure.crossings(t, clock, half, "both")
    if edges.size == 0:
        raise ValueError("the clock has no edge")
    last = edges[-1]
    running = (t > settle) & (t < last)
    if not running.any():
        raise ValueError("the clock stops before the settling time")
    rises = measure.crossings(t, loss, half, "rise")
    rises = rises[rises > last]
    delay = float(rises[0] - last) if rises.size else float("inf")
    return float(np.max(loss[running])), delay


# Ladder

def ladder_faults(high, low, current, vdd, high_ratio, low_ratio, tolerance, max_current):
    """Messages for thresholds off their share of VDD and for a ladder current above its limit."""
    vdd = as_scalar(vdd, "VDD", positive=True)
    faults = []
    for name, value, ratio in (("VREFHI", high, high_ratio), ("VREFLO", low, low_ratio)):
        value = as_scalar(value, name)
        if abs(value / vdd - ratio) > tolerance:
            faults.append(f"{name} {value:.4f} V is {value / vdd:.4f} of VDD, expected {ratio:.4f}")
    if as_scalar(current, "ladder current") > max_current:
        faults.append(f"ladder current {current * 1e6:.2f} uA above {max_current * 1e6:g} uA")
    return faults
