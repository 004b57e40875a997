"""Tuning curves of the line"""

import math

import numpy as np

from parade_tap import measure

P0 = ("v(xcore.p0)", "v(xcore.n0)")
P8 = ("v(xcore.p8)", "v(xcore.n8)")
VREG = "v(vreg)"


def signals(wave, names):
    if not isinstance(wave, dict):
        raise ValueError("the waveform is not a table of named signals")
    missing = [name for name in ("time",) + names if name not in wave]
    if missing:
        raise ValueError(f"the waveform has no {', '.join(missing)}")
    return [wave[name] for name in names]


def paired_delays(t, wave, edge):
    """P0 and P8 crossings of one direction, paired in order."""
    p0 = measure.diff_crossings(t, *signals(wave, P0), edge)
    p8 = measure.diff_crossings(t, *signals(wave, P8), edge)
    count = min(p0.size, p8.size)
    return p0[:count], p8[:count]


def step_delays(wave, steps, dwell, start, settle):
    """Line delay and VREG at each step, None from the first step where the line stops.

    Step 0 lasts until start and every later step lasts dwell. Each row is (VCTRL, VREG, delay,
    settled), where settled is False when no edge pair fits in the step after settle.
    """
    (vreg,) = signals(wave, (VREG,))
    t = wave["time"]
    p8_true, p8_complement = signals(wave, P8)
    swing = p8_true - p8_complement
    steps = measure.as_vector(steps, "steps")
    dwell = measure.as_scalar(dwell, "dwell", positive=True)
    if t[-1] < start + (steps.size - 1) * dwell - 1e-12:
        raise ValueError(f"the waveform ends at {t[-1]:.4g} s, before the last step")
    pairs = [paired_delays(t, wave, edge) for edge in ("rise", "fall")]
    p0_all = measure.diff_crossings(t, *signals(wave, P0), "both")
    p8_all = measure.crossings(t, swing, 0.0, "both")

    results = []
    running = True
    for k, v in enumerate(steps):
        v = float(v)
        begin = start + (k - 1) * dwell if k else 0.0
        end = start + k * dwell

        # Average VREG over the settled part of the step
        held = (t >= begin + settle) & (t <= end)
        if not held.any():
            raise ValueError(f"step {k} has no samples after settling")
        level = float(np.mean(vreg[held]))

        # Stop where P8 no longer swings across half of VREG either way
        if running and np.ptp(swing[held]) < level:
            running = False
        if not running:
            results.append((v, level, None, False))
            continue

        # Take pairs launched after settling and arrived within the step
        delays, settled = [], True
        for p0, p8 in pairs:
            inside = (p0 >= begin + settle) & (p8 <= end)
            delays += list(p8[inside] - p0[inside])
        if not delays:
            # A delay longer than the step has no settled pair, so the last arrival is taken
            settled = False
            for p0, p8 in pairs:
                arrived = np.flatnonzero((p8 > begin) & (p8 <= end))
                if arrived.size:
                    delays.append(p8[arrived[-1]] - p0[arrived[-1]])
        if not delays:
            running = False
            results.append((v, level, None, False))
            continue
        delay = float(np.median(delays))

        # Stop where P8 has lost edges, which would shift every later pairing by a cycle
        launched = np.count_nonzero((p0_all >= begin + settle - delay) & (p0_all <= end - delay))
        arrived = np.count_nonzero((p8_all >= begin + settle) & (p8_all <= end))
        if abs(launched - arrived) > 1:
            running = False
            results.append((v, level, None, False))
            continue
        results.append((v, level, delay, settled))
    return results


def window_low(rows, vreg_low):
    """VCTRL at which VREG crosses vreg_low, from (VCTRL, VREG, ...) rows."""
    if not rows or len(rows) < 2:
        raise ValueError("needs two or more steps")
    try:
        v = np.array([row[0] for row in rows], dtype=float)
        vreg = np.array([row[1] for row in rows], dtype=float)
    except (TypeError, ValueError, IndexError) as garbled:
        raise ValueError("a step is not a (VCTRL, VREG, ...) row") from garbled
    order = np.argsort(v)
    v, vreg = v[order], vreg[order]
    if vreg[0] > vreg_low or vreg[-1] < vreg_low:
        raise ValueError(f"VREG spans {vreg[0]:.3f} to {vreg[-1]:.3f} V, not VREG_LO")
    return float(np.interp(vreg_low, vreg, v))


def log_slope(v, d, point):
    """-d ln D / dVCTRL at the delay point, from the two steps around it."""
    v = measure.as_vector(v, "VCTRL", 2)
    d = measure.as_vector(d, "delay", 2)
    if v.size != d.size:
        raise ValueError(f"{v.size} VCTRL points, {d.size} delays")
    if np.any(d <= 0):
        raise ValueError("a delay is at or below zero")
    order = np.argsort(d)
    d_sorted, v_sorted = d[order], v[order]
    k = int(np.clip(np.searchsorted(d_sorted, point), 1, d_sorted.size - 1))
    if v_sorted[k] == v_sorted[k - 1]:
        raise ValueError("two delays share one VCTRL")
    return -(math.log(d_sorted[k]) - math.log(d_sorted[k - 1])) / (v_sorted[k] - v_sorted[k - 1])


def lock_points(curves, f_lock):
    """Band, VCTRL, S and K_DL = S * T of every band whose curve reaches the period of f_lock."""
    period = 1 / measure.as_scalar(f_lock, "lock frequency", positive=True)
    points = []
    for band in sorted(curves):
        v, d = (np.asarray(x, dtype=float) for x in curves[band])
        if d[-1] <= period <= d[0]:
            slope = log_slope(v, d, period)
            vlock = float(np.interp(period, d[::-1], v[::-1]))
            points.append((band, vlock, slope, slope * period))
    return points


def kdl_max(curves, vl, vh):
    """Largest |dD/dVCTRL| of any segment that reaches into the window (vl, vh)."""
    if not curves:
        raise ValueError("no band curves")
    worst = 0.0
    for band, (v, d) in curves.items():
        v = measure.as_vector(v, f"band {band} VCTRL", 2)
        d = measure.as_vector(d, f"band {band} delay", 2)
        if v.size != d.size:
            raise ValueError(f"band {band}: {v.size} VCTRL points, {d.size} delays")
        measure.require_increasing(v, f"band {band} VCTRL")
        inside = (v[1:] > vl) & (v[:-1] < vh)
        if inside.any():
            worst = max(worst, float(np.max(np.abs(np.diff(d) / np.diff(v))[inside])))
    return worst
