"""Supply ripple jitter"""

import numpy as np

from parade_tap import measure


def crossings_by_edge(t, true, complement):
    return {edge: measure.diff_crossings(t, true, complement, edge) for edge in ("rise", "fall")}


def edge_shifts(t, rippled, quiet, start, ripple_period, clock_period):
    """Time of every P8 edge of the rippled copy less the same edge of the quiet copy.

    rippled and quiet are (true, complement) pairs of one deck, so the k-th edge of each direction is the same
    wavefront in both. The edges taken are those of the quiet copy from start over one ripple period, and the
    waveform must run a clock period past that so that none is cut off.
    """
    t = measure.as_vector(t, "time", 2)
    start = measure.as_scalar(start, "start")
    ripple_period = measure.as_scalar(ripple_period, "ripple period", positive=True)
    clock_period = measure.as_scalar(clock_period, "clock period", positive=True)
    stop = start + ripple_period
    if t[-1] < stop + clock_period:
        raise ValueError(f"the waveform ends at {t[-1]:.4g} s, short of one ripple period after {start:.4g} s")

    moved = crossings_by_edge(t, *rippled)
    held = crossings_by_edge(t, *quiet)
    shifts, times = [], []
    for edge in ("rise", "fall"):
        count = min(moved[edge].size, held[edge].size)
        inside = np.flatnonzero((held[edge][:count] >= start) & (held[edge][:count] < stop))
        shifts.append(moved[edge][inside] - held[edge][inside])
        times.append(held[edge][inside])
    shifts, times = np.concatenate(shifts), np.concatenate(times)
    order = np.argsort(times)
    shifts, times = shifts[order], times[order]

    # Two edges per clock period must fall in the window, each close to its quiet partner
    expected = 2 * ripple_period / clock_period
    if shifts.size < expected - 2:
        raise ValueError(f"{shifts.size} P8 edges in one ripple period, expected about {expected:.0f}")
    worst = float(np.max(np.abs(shifts)))
    if worst > clock_period / 4:
        raise ValueError(f"a P8 edge moved {worst * 1e12:.1f} ps, more than a quarter period: the copies do not match")
    return times, shifts


def added_pp(t, rippled, quiet, start, ripple_period, clock_period):
    """Peak-to-peak P8 jitter added by the ripple over one ripple period."""
    _, shifts = edge_shifts(t, rippled, quiet, start, ripple_period, clock_period)
    return float(np.ptp(shifts))


def ripple_pp(t, rippled, quiet, start, stop):
    """Peak to peak of one node of the rippled copy less the same node of the quiet copy, from start to stop."""
    t = measure.as_vector(t, "time", 2)
    rippled = measure.as_vector(rippled, "rippled node", 2)
    quiet = measure.as_vector(quiet, "quiet node", 2)
    if not t.size == rippled.size == quiet.size:
        raise ValueError(f"time has {t.size} points, the nodes {rippled.size} and {quiet.size}")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than 2 samples between start and stop")
    return float(np.ptp(rippled[inside] - quiet[inside]))


def line_delay(t, tap0, tap8, start):
    """Median P0-to-P8 delay of the rising wavefronts launched after start, paired in order from an empty line."""
    p0 = measure.diff_crossings(t, *tap0, "rise")
    p8 = measure.diff_crossings(t, *tap8, "rise")
    count = min(p0.size, p8.size)
    delays = p8[:count] - p0[:count]
    if count == 0 or np.any(delays <= 0):
        raise ValueError("P8 does not follow P0")
    launched = delays[p0[:count] >= start]
    if launched.size == 0:
        raise ValueError("no wavefront launched after the start reached P8")
    return float(np.median(launched))


def worst_point(results):
    """Name and figure of the point with the largest added jitter, from a {name: figure} table."""
    if not results:
        raise ValueError("no point was measured")
    for name, value in results.items():
        measure.as_scalar(value, f"added jitter at {name}")
    name = max(results, key=lambda key: results[key])
    return name, float(results[name])
