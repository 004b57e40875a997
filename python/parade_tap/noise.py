"""Jitter from kick sensitivities and device noise"""

import math

import numpy as np

from parade_tap import measure

# Flicker fit: largest relative misfit of S_w (1 + f_c / f) over the frequencies read
FIT_TOLERANCE = 0.3


def edge_times(t, signal, edge, level=None):
    """Crossings of a single-ended signal at level, or of a (true, complement) pair through zero."""
    if isinstance(signal, tuple):
        return measure.diff_crossings(t, *signal, edge)
    if level is None:
        raise ValueError("a single-ended signal needs a level")
    return measure.crossings(t, signal, level, edge)


def kick_shifts(t, kicked, quiet, kick_times, edges, period, level=None):
    """Shift of the first edges rising and falling after each kick, kicked copy less quiet copy.

    kicked and quiet are the same node of two copies in one deck, each a (true, complement) pair or a single-ended
    signal read at level. A later edge in the kicked copy is a positive shift. Returns two arrays (rise, fall) of
    shape (kicks, edges). Every edge read must lie before the next kick and within the waveform, and no shift may
    reach a quarter period, because the copies would then not be the same circuit.
    """
    t = measure.as_vector(t, "time", 2)
    kicks = measure.as_edges(kick_times, "kick times", 1)
    edges = measure.as_count(edges, "edges")
    period = measure.as_scalar(period, "period", positive=True)
    result = []
    for edge in ("rise", "fall"):
        moved = edge_times(t, kicked, edge, level)
        held = edge_times(t, quiet, edge, level)
        if moved.size != held.size:
            raise ValueError(f"the kicked copy has {moved.size} {edge} edges, the quiet copy {held.size}")
        shifts = np.empty((kicks.size, edges))
        for k, kick in enumerate(kicks):
            following = np.flatnonzero(held >= kick)[:edges]
            if following.size < edges:
                raise ValueError(f"fewer than {edges} {edge} edges after the kick at {kick * 1e9:.4f} ns")
            if k + 1 < kicks.size and held[following[-1]] >= kicks[k + 1]:
                raise ValueError(f"the {edge} edges read for the kick at {kick * 1e9:.4f} ns run past the next kick")
            shifts[k] = moved[following] - held[following]
        if np.any(np.abs(shifts) >= period / 4):
            raise ValueError(f"a {edge} edge moved {np.max(np.abs(shifts)) * 1e12:.1f} ps, the copies do not match")
        result.append(shifts)
    return result[0], result[1]


def settled_shift(shifts, last=2):
    """Mean shift of the last edges after a kick that persists, from a (kicks, edges) array, one value a kick."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 2 or shifts.shape[1] < last + 1:
        raise ValueError(f"a persistent kick needs more than {last} edges a kick")
    tail = shifts[:, -last:]
    spread = np.ptp(tail, axis=1)
    size = np.abs(tail).mean(axis=1)
    if np.any(spread > 0.1 * size):
        raise ValueError("the shift after a persistent kick has not settled over its last edges")
    return tail.mean(axis=1)


def fit_flicker(frequencies, psd):
    """White level S_w and corner f_c of S(f) = S_w (1 + f_c / f), fitted to a one-sided PSD.

    The fit weighs every point by its own level and fails when a point misses by more than FIT_TOLERANCE.
    """
    f = measure.as_vector(frequencies, "frequencies", 2)
    s = measure.as_vector(psd, "noise PSD", 2)
    if f.size != s.size:
        raise ValueError(f"{f.size} frequencies for {s.size} PSD values")
    if np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("frequencies and PSD values must be positive")
    basis = np.column_stack([np.ones(f.size), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(f.size), rcond=None)
    if white <= 0:
        raise ValueError("the fitted white level is not positive")
    flicker = max(flicker, 0.0)
    misfit = float(np.max(np.abs((white + flicker / f) / s - 1)))
    if misfit > FIT_TOLERANCE:
        raise ValueError(f"S_w (1 + f_c / f) misses the PSD by {misfit * 100:.0f} %")
    return float(white), float(flicker / white)


def response(frequencies, shifts, period):
    """Sum over the edges after a kick of shift e^(-j 2 pi f m T), one row a kick, per unit charge."""
    f = measure.as_vector(frequencies, "frequencies", 1)
    shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
    m = np.arange(shifts.shape[1])
    return shifts @ np.exp(-2j * np.pi * np.outer(m, f) * period)


def split_spectrum(frequencies, psd, grid):
    """Fast part (the level at the highest frequency read) and slow part on the grid of a one-sided noise PSD.

    Device noise on the node stays white far above the clock and folds into the band, while the rest (flicker, and
    bias noise behind a decoupling pole) is slow against the cycle. The slow part is the PSD less the fast level,
    interpolated in log-log and never negative. The grid must lie inside the frequencies read.
    """
    f = measure.as_edges(frequencies, "frequencies", 2)
    s = measure.as_vector(psd, "noise PSD", 2)
    grid = measure.as_vector(grid, "grid", 1)
    if f.size != s.size:
        raise ValueError(f"{f.size} frequencies for {s.size} PSD values")
    if np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("frequencies and PSD values must be positive")
    if grid.min() < f[0] * (1 - 1e-9) or grid.max() > f[-1] * (1 + 1e-9):
        raise ValueError(f"the grid {grid.min():.4g} to {grid.max():.4g} Hz leaves the {f[0]:.4g} to {f[-1]:.4g} Hz read")
    fast = float(s[-1])
    level = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    return fast, np.maximum(level - fast, 0.0)


def edge_psd(frequencies, shifts, period, fast, slow):
    """One-sided edge-jitter PSD (s^2/Hz) of one noise source, fast and slow parts.

    shifts holds the edge shifts per unit charge of kicks spread evenly over the cycle, a row a kick. fast is the
    white level (A^2/Hz) of the noise current at each kick's bias point, and slow its slow part on the frequencies,
    a row a kick. The fast part averages |H|^2 S over the cycle, because the charge of each part of the cycle is
    independent; the slow part is coherent over the cycle and averages H sqrt(S) first.
    """
    f = measure.as_vector(frequencies, "frequencies", 1)
    period = measure.as_scalar(period, "period", positive=True)
    shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
    if not np.all(np.isfinite(shifts)):
        raise ValueError("the shifts contain NaN or infinity")
    fast = np.broadcast_to(np.asarray(fast, dtype=float), shifts.shape[:1])
    slow = np.broadcast_to(np.asarray(slow, dtype=float), (shifts.shape[0], f.size))
    if np.any(fast < 0) or np.any(slow < 0):
        raise ValueError("noise levels must not be negative")
    h = response(f, shifts, period)
    fast_part = period ** 2 * np.mean(fast[:, None] * np.abs(h) ** 2, axis=0)
    slow_part = period ** 2 * np.abs(np.mean(np.sqrt(slow) * h, axis=0)) ** 2
    return fast_part, slow_part


def held_psd(frequencies, step, current, bandwidth):
    """Edge-jitter PSD of a noise current (one-sided PSD on the frequencies) on the loop capacitor.

    step is the settled edge shift per unit charge with the loop open; the loop removes the charge at bandwidth.
    """
    f = measure.as_vector(frequencies, "frequencies", 1)
    step = measure.as_scalar(step, "settled shift")
    current = np.broadcast_to(np.asarray(current, dtype=float), f.shape)
    if np.any(current < 0):
        raise ValueError("noise levels must not be negative")
    omega = 2 * np.pi * measure.as_scalar(bandwidth, "loop bandwidth", positive=True)
    return step ** 2 * current / ((2 * np.pi * f) ** 2 + omega ** 2)


def high_pass(frequencies, bandwidth):
    """Power transfer of a first-order high-pass at bandwidth."""
    f = measure.as_vector(frequencies, "frequencies", 1)
    bandwidth = measure.as_scalar(bandwidth, "loop bandwidth", positive=True)
    return f ** 2 / (f ** 2 + bandwidth ** 2)


def pump_current(on_fast, on_slow, idle_fast, idle_slow, duty):
    """Noise current PSD of the pump over a cycle with both switches on for duty, from its on and idle parts.

    The fast part counts with the duty and the slow part with its square, because only the mean current over the
    cycle is slow.
    """
    duty = measure.as_scalar(duty, "pump duty")
    if not 0 < duty < 1:
        raise ValueError("the pump duty must lie between 0 and 1")
    return duty * on_fast + duty ** 2 * np.asarray(on_slow) + idle_fast + np.asarray(idle_slow)


def rms(frequencies, psd, low, high):
    """Square root of the one-sided PSD integrated from low to high, on the log grid given."""
    f = measure.as_edges(frequencies, "frequencies", 2)
    s = measure.as_vector(psd, "PSD", 2)
    if f.size != s.size:
        raise ValueError(f"{f.size} frequencies for {s.size} PSD values")
    if np.any(s < 0):
        raise ValueError("the PSD has negative values")
    if not (f[0] <= low * (1 + 1e-9) and high <= f[-1] * (1 + 1e-9) and low < high):
        raise ValueError(f"the band {low:.4g} to {high:.4g} Hz is not inside the grid")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    # Integrate in log f, which is exact for power laws between close points
    x = np.log(f[inside])
    y = s[inside] * f[inside]
    return math.sqrt(float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)))


def phase_noise(psd, carrier):
    """L(f) in dBc/Hz of an edge-jitter PSD at the carrier frequency."""
    carrier = measure.as_scalar(carrier, "carrier", positive=True)
    s = np.asarray(psd, dtype=float)
    if np.any(s <= 0):
        raise ValueError("the PSD must be positive for a phase noise in dB")
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * s / 2)


def spectrum(path):
    """Frequencies and one-sided PSD (squared) of an onoise_spectrum file written by wrdata."""
    from parade_tap import spice

    columns = spice.read_wrdata(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise ValueError(f"{path}: no {name} column")
    return columns["frequency"], columns["onoise_spectrum"] ** 2
