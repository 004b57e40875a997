"""Tuning curves of the line"""

import csv
import math
from pathlib import Path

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


def step_ends(start, dwells):
    """End time of every step, step 0 lasting start and each later step its own dwell."""
    start = measure.as_scalar(start, "start", positive=True)
    dwells = measure.as_vector(dwells, "dwells")
    if np.any(dwells <= 0):
        raise ValueError("a dwell is at or below zero")
    return start + np.concatenate([[0.0], np.cumsum(dwells)])


def step_delays(wave, steps, ends, settle):
    """Line delay and VREG at each step, None from the first step where the line stops.

    Step k ends at ends[k] and begins where step k - 1 ended (step 0 at time 0). Each row is
    (VCTRL, VREG, delay, settled), where settled is False when no edge pair fits in the step after settle.
    """
    (vreg,) = signals(wave, (VREG,))
    t = wave["time"]
    p8_true, p8_complement = signals(wave, P8)
    swing = p8_true - p8_complement
    steps = measure.as_vector(steps, "steps")
    ends = measure.as_edges(ends, "step ends")
    settle = measure.as_scalar(settle, "settle", positive=True)
    if ends.size != steps.size:
        raise ValueError(f"{steps.size} steps, {ends.size} step ends")
    if t[-1] < ends[-1] - 1e-12:
        raise ValueError(f"the waveform ends at {t[-1]:.4g} s, before the last step")
    pairs = [paired_delays(t, wave, edge) for edge in ("rise", "fall")]
    p0_all = measure.diff_crossings(t, *signals(wave, P0), "both")
    p8_all = measure.crossings(t, swing, 0.0, "both")

    results = []
    running = True
    for k, v in enumerate(steps):
        v = float(v)
        begin = ends[k - 1] if k else 0.0
        end = ends[k]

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

        # Take pairs launched after settling and arrived within the step, each edge direction weighed alike
        delays, settled = [], True
        for p0, p8 in pairs:
            inside = (p0 >= begin + settle) & (p8 <= end)
            if inside.any():
                delays.append(float(np.median(p8[inside] - p0[inside])))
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
        delay = float(np.mean(delays))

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


def log_delay_at(curve, point):
    """Delay at a VCTRL point, log-linear between steps and along the end segment beyond them."""
    v, d = curve_arrays(curve, "curve")
    k = int(np.clip(np.searchsorted(v, point) - 1, 0, v.size - 2))
    slope = (math.log(d[k + 1]) - math.log(d[k])) / (v[k + 1] - v[k])
    return float(d[k] * math.exp(slope * (point - v[k])))


def predicted_delays(lower, vctrl, first_ratio):
    """Delays that the next band up should show at each VCTRL, from the bands below it, nearest last.

    One band below is scaled by first_ratio. With two or more, the nearest is scaled by the largest
    ratio of the nearest to the one below it at the points of the nearest.
    """
    if not lower:
        raise ValueError("no band below to predict from")
    nearest = curve_arrays(lower[-1], "nearest band")
    if len(lower) == 1:
        ratio = measure.as_scalar(first_ratio, "first ratio", positive=True)
    else:
        below = curve_arrays(lower[-2], "band below")
        ratio = max(float(d) / log_delay_at(below, float(v)) for v, d in zip(*nearest))
    return [ratio * log_delay_at(nearest, float(point)) for point in measure.as_vector(vctrl, "VCTRL")]


def tuning_clock(delay, highest, grid):
    """Fastest clock on the grid whose period is at least delay, capped at highest."""
    delay = measure.as_scalar(delay, "delay", positive=True)
    highest = measure.as_scalar(highest, "highest clock", positive=True)
    grid = measure.as_scalar(grid, "clock grid", positive=True)
    if delay <= 1 / highest:
        return highest
    clock = math.floor(1 / delay / grid + 1e-9) * grid
    if clock < grid:
        raise ValueError(f"a delay of {delay:.3g} s needs a clock below the {grid:.3g} Hz grid")
    return clock


def plan_sweep(levels, low_end, lower, first_ratio, follower_slope, highest, grid, period_share):
    """Steps, clock, expected VCTRL shift and predicted delays of the next band up.

    The sweep runs down the levels to the first one at or below low_end less the shift that its clock
    brings, follower_slope * ln(highest / clock), and the clock is the fastest on the grid whose period is
    at least period_share of the delay predicted at that step. The delays are predicted on the curves of
    the lower bands at each level plus the shift.
    """
    levels = measure.as_vector(levels, "levels", 2)
    low_end = measure.as_scalar(low_end, "low end")
    follower_slope = measure.as_scalar(follower_slope, "follower slope", positive=True)
    period_share = measure.as_scalar(period_share, "period share", positive=True)

    def layout(shift):
        steps = [float(v) for v in levels if v > low_end - shift]
        steps += [float(v) for v in levels if v <= low_end - shift][:1]
        return steps, predicted_delays(lower, [v + shift for v in steps], first_ratio)

    # Repeat until a clock comes back, and take the slowest of a pair that alternates on the grid
    seen, clock = [], highest
    while clock not in seen:
        seen.append(clock)
        steps, predicted = layout(follower_slope * math.log(highest / clock))
        clock = tuning_clock(period_share * predicted[-1], highest, grid)
    clock = min(seen[seen.index(clock):])
    shift = follower_slope * math.log(highest / clock)
    steps, predicted = layout(shift)
    return steps, clock, shift, predicted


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


CURVE_COLUMNS = ("band", "clock_ghz", "vctrl_v", "vreg_v", "delay_ps", "settled")
WINDOW_COLUMNS = ("band", "clock_ghz", "vctrl_shift_v", "accepted_low_v", "accepted_high_v", "vl_v", "vh_v")


def write_table(path, columns, rows):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(columns)
        writer.writerows(rows)


def read_table(path, columns):
    """Rows of a CSV file with exactly these columns, as dictionaries of numbers (None for an empty cell)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as table:
        lines = [row for row in csv.reader(table) if row and not row[0].startswith("#")]
    if not lines or tuple(name.strip() for name in lines[0]) != tuple(columns):
        raise ValueError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(columns):
            raise ValueError(f"{path}: row {number} has {len(line)} cells, not {len(columns)}")
        try:
            rows.append({name: float(cell) if cell.strip() else None for name, cell in zip(columns, line)})
        except ValueError as garbled:
            raise ValueError(f"{path}: row {number} holds a cell that is not a number") from garbled
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_curves(path):
    """Measured (VCTRL, delay in s) of every band from a curve table, and each band's clock in Hz."""
    curves, clocks = {}, {}
    for row in read_table(path, CURVE_COLUMNS):
        if row["band"] is None or row["clock_ghz"] is None or row["vctrl_v"] is None:
            raise ValueError(f"{path}: a row has no band, clock or VCTRL")
        band = int(row["band"])
        clock = row["clock_ghz"] * 1e9
        if clocks.setdefault(band, clock) != clock:
            raise ValueError(f"{path}: band {band} lists two clocks")
        if row["delay_ps"] is not None:
            curves.setdefault(band, []).append((row["vctrl_v"], row["delay_ps"] * 1e-12))
    if not curves:
        raise ValueError(f"{path}: no delay measured")
    return {band: curve_arrays(list(zip(*points)), f"band {band}") for band, points in curves.items()}, clocks
