"""Tuning curves of the line"""

import math

import numpy as np

from parade_tap import measure, spice

P0 = ("v(xcore.p0)", "v(xcore.n0)")
P8 = ("v(xcore.p8)", "v(xcore.n8)")
VREG = "v(vreg)"

# A step is read on the fixed clock only while every settled arrival keeps the spacing of its launch from the
# edge before within this share. Where the line squeezes its pulses, the delay of an edge depends on the edge
# before, and at ss and 125 C band 3 read 568 ps with its P8 edges 61 ps apart where they were launched 202 ps
# apart. Settled steps at the judged corners kept their spacing within 5 %, up to 1.69 periods of delay.
SPACING_TOLERANCE = 0.25


# Nodes that the tuning decks drive with their own sources
DRIVEN = ("vdd", "b0", "b1", "cksrc", "vctrl")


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


def spacing_ratios(launches, arrivals):
    """Spacing of each arrival from the one before over that of its launch, the first edge taken as 1.

    launches and arrivals hold the P0 and P8 edges of both directions, paired and in launch order.
    """
    launches = measure.as_vector(launches, "launches")
    arrivals = measure.as_vector(arrivals, "arrivals")
    if launches.size != arrivals.size:
        raise ValueError(f"{launches.size} launches, {arrivals.size} arrivals")
    if np.any(np.diff(launches) <= 0):
        raise ValueError("the launches are not in order")
    return np.concatenate([[1.0], np.diff(arrivals) / np.diff(launches)])


def step_delays(wave, steps, dwell, start, settle):
    """Line delay and VREG at each step, None from the first step where the line stops.

    Step 0 lasts until start and every later step lasts dwell. Each row is (VCTRL, VREG, delay, settled,
    spacing). settled is False when no edge pair fits in the step after settle, or when an arrival of a
    settled pair is spaced from the one before by more than SPACING_TOLERANCE away from its launch.
    spacing is the ratio furthest from 1 among the settled pairs, or None.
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

    # Order the pairs of both directions by launch
    launches = np.concatenate([p0 for p0, _ in pairs])
    arrivals = np.concatenate([p8 for _, p8 in pairs])
    order = np.argsort(launches)
    launches, arrivals = launches[order], arrivals[order]
    ratios = spacing_ratios(launches, arrivals) if launches.size else launches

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
            results.append((v, level, None, False, None))
            continue

        # Take pairs launched after settling and arrived within the step
        inside = (launches >= begin + settle) & (arrivals <= end)
        delays, settled, spacing = list(arrivals[inside] - launches[inside]), True, None
        if delays:
            spacing = float(ratios[inside][np.argmax(np.abs(ratios[inside] - 1))])
            settled = abs(spacing - 1) <= SPACING_TOLERANCE
        else:
            # A delay longer than the step has no settled pair, so the last arrival is taken
            settled = False
            for p0, p8 in pairs:
                arrived = np.flatnonzero((p8 > begin) & (p8 <= end))
                if arrived.size:
                    delays.append(p8[arrived[-1]] - p0[arrived[-1]])
        if not delays:
            running = False
            results.append((v, level, None, False, None))
            continue
        delay = float(np.median(delays))

        # Stop where P8 has lost edges, which would shift every later pairing by a cycle
        launched = np.count_nonzero((p0_all >= begin + settle - delay) & (p0_all <= end - delay))
        arrived = np.count_nonzero((p8_all >= begin + settle) & (p8_all <= end))
        if abs(launched - arrived) > 1:
            running = False
            results.append((v, level, None, False, None))
            continue
        results.append((v, level, delay, settled, spacing))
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


def curve_arrays(curve, name):
    """VCTRL and delay of a curve, VCTRL rising and every delay positive."""
    try:
        v, d = curve
    except (TypeError, ValueError) as garbled:
        raise ValueError(f"{name} is not a (VCTRL, delay) pair") from garbled
    v = measure.as_vector(v, f"{name} VCTRL", 2)
    d = measure.as_vector(d, f"{name} delay", 2)
    if v.size != d.size:
        raise ValueError(f"{name}: {v.size} VCTRL points, {d.size} delays")
    if np.any(d <= 0):
        raise ValueError(f"{name} has a delay at or below zero")
    order = np.argsort(v)
    v, d = v[order], d[order]
    measure.require_increasing(v, f"{name} VCTRL")
    return v, d


def window_overlaps(curves, windows, span, stopped=()):
    """Least overlap of adjacent bands, each cut to its own window, in percent of span, and each pair's."""
    span = measure.as_scalar(span, "control range", positive=True)
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"needs two or more consecutive band numbers, got {bands}")

    # Cut each band to its window
    cut = {}
    for band in bands:
        if band not in windows:
            raise ValueError(f"band {band} has no window")
        try:
            low, high = (measure.as_scalar(x, f"band {band} window") for x in windows[band])
        except (TypeError, ValueError) as garbled:
            raise ValueError(f"band {band}: the window is not a (low, high) pair") from garbled
        if high <= low:
            raise ValueError(f"band {band}: the window high end must be above its low end")
        cut[band] = measure.window_curve(*curve_arrays(curves[band], f"band {band}"), low, high, band,
                                         band in stopped)

    # Map the delays that both bands of a pair cover back to VCTRL in each
    overlaps = {}
    for band in bands[:-1]:
        pair = (cut[band], cut[band + 1])
        shortest = max(d[-1] for v, d in pair)
        longest = min(d[0] for v, d in pair)
        length = min(measure.vctrl_at(v, d, shortest) - measure.vctrl_at(v, d, longest) for v, d in pair)
        overlaps[band] = float(100 * length / span)
    return min(overlaps.values()), overlaps


def fit_follower(points):
    """Follower V_GS = offset[band] + slope * ln(VREG), fitted to (band, VCTRL, VREG) points.

    Every band has its own offset, because its line draws its own current, and all share the slope.
    """
    try:
        rows = [(int(band), float(vctrl), float(vreg)) for band, vctrl, vreg in points]
    except (TypeError, ValueError) as garbled:
        raise ValueError("a point is not a (band, VCTRL, VREG) row") from garbled
    if any(vreg <= 0 or vctrl <= vreg for _, vctrl, vreg in rows):
        raise ValueError("a point has VREG at or below zero or at or above VCTRL")
    bands = sorted({band for band, _, _ in rows})
    if not any(len({vreg for b, _, vreg in rows if b == band}) >= 2 for band in bands):
        raise ValueError("no band has two VREG levels, so the slope is unknown")

    # Solve for one offset a band and the shared slope
    matrix = np.zeros((len(rows), len(bands) + 1))
    target = np.zeros(len(rows))
    for k, (band, vctrl, vreg) in enumerate(rows):
        matrix[k, bands.index(band)] = 1.0
        matrix[k, -1] = math.log(vreg)
        target[k] = vctrl - vreg
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - target)))
    return {"offsets": dict(zip(bands, map(float, solution[:-1]))), "slope": float(solution[-1]),
            "residual": residual}


def follower_vctrl(fit, band, vreg):
    """VCTRL that gives vreg in band on the fitted follower."""
    vreg = measure.as_scalar(vreg, "VREG", positive=True)
    if band not in fit["offsets"]:
        raise ValueError(f"band {band} has no follower offset")
    return vreg + fit["offsets"][band] + fit["slope"] * math.log(vreg)


def log_delay_at(points, x):
    """Delay at x, log-linear between (x, delay) points and along the end segments beyond them.

    x is VREG or VCTRL.
    """
    try:
        points = sorted((float(v), float(d)) for v, d in points)
    except (TypeError, ValueError) as garbled:
        raise ValueError("a point is not an (x, delay) pair") from garbled
    if len(points) < 2:
        raise ValueError("needs two or more (x, delay) points")
    v = np.array([point[0] for point in points])
    d = np.array([point[1] for point in points])
    if np.any(np.diff(v) <= 0) or np.any(d <= 0):
        raise ValueError("two points share one x or a delay is at or below zero")
    k = int(np.clip(np.searchsorted(v, x) - 1, 0, v.size - 2))
    slope = (math.log(d[k + 1]) - math.log(d[k])) / (v[k + 1] - v[k])
    return float(d[k] * math.exp(slope * (x - v[k])))


def window_delays(wave, windows):
    """Line delay in each (begin, end) window of a slow run, None from the first without an arrival.

    A window takes the P0 edges launched within it whose P8 edge arrived before its end, and weighs the two
    edge directions alike.
    """
    if not isinstance(wave, dict) or "time" not in wave:
        raise ValueError("the waveform has no time")
    t = wave["time"]
    try:
        windows = [(float(begin), float(end)) for begin, end in windows]
    except (TypeError, ValueError) as garbled:
        raise ValueError("a window is not a (begin, end) pair") from garbled
    if not windows or any(end <= begin for begin, end in windows):
        raise ValueError("needs windows that end after they begin")
    if t[-1] < windows[-1][1] - 1e-12:
        raise ValueError(f"the waveform ends at {t[-1]:.4g} s, before the last window")

    # Pair edges only when P8 starts on the same side as P0, as a line at rest does
    (p0_true, p0_complement), (p8_true, p8_complement) = signals(wave, P0), signals(wave, P8)
    if (p0_true[0] - p0_complement[0]) * (p8_true[0] - p8_complement[0]) <= 0:
        raise ValueError("P8 starts opposite to P0, so its edges cannot be paired with theirs")
    pairs = [paired_delays(t, wave, edge) for edge in ("rise", "fall")]
    if any(np.any(p8 <= p0) for p0, p8 in pairs):
        raise ValueError("a P8 edge comes before its P0 edge, so the line lost an edge")

    delays = []
    for begin, end in windows:
        medians = []
        for p0, p8 in pairs:
            inside = (p0 >= begin) & (p0 <= end) & (p8 <= end)
            if inside.any():
                medians.append(float(np.median(p8[inside] - p0[inside])))
        if not medians or (delays and delays[-1] is None):
            delays.append(None)
            continue
        delays.append(float(np.mean(medians)))
    return delays


def window_levels(wave, windows):
    """Mean VREG over each (begin, end) window."""
    (vreg,) = signals(wave, (VREG,))
    t = wave["time"]
    levels = []
    for begin, end in windows:
        inside = (t >= begin) & (t < end)
        if not inside.any():
            raise ValueError(f"no samples between {begin:.4g} and {end:.4g} s")
        levels.append(float(np.mean(vreg[inside])))
    return levels


def initial_solution(log):
    """Node voltages of the initial transient solution, less the nodes the tuning decks drive."""
    return spice.initial_solution(log, DRIVEN)

