"""Supply ripple jitter"""

import math

import numpy as np

from parade_tap import measure


def crossings_by_edge(t, true, complement):
    return {edge: measure.diff_crossings(t, true, complement, edge) for edge in ("rise", "fall")}


def edge_shifts(t, rippled, quiet, start, window, clock_period):
    """Time of every P8 edge of the rippled copy less the same edge of the quiet copy.

    rippled and quiet are (true, complement) pairs of one deck, so the k-th edge of each direction is the same
    wavefront in both. The edges taken are those of the quiet copy from start over the window, and the waveform
    must run a quarter clock period past that, because no rippled edge may lie further from its quiet partner.
    """
    t = measure.as_vector(t, "time", 2)
    start = measure.as_scalar(start, "start")
    window = measure.as_scalar(window, "window", positive=True)
    clock_period = measure.as_scalar(clock_period, "clock period", positive=True)
    stop = start + window
    if t[-1] < stop + clock_period / 4:
        raise ValueError(f"the waveform ends at {t[-1]:.4g} s, short of the {window * 1e9:.2f} ns window after "
                         f"{start:.4g} s")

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
    expected = 2 * window / clock_period
    if shifts.size < expected - 2:
        raise ValueError(f"{shifts.size} P8 edges in the {window * 1e9:.2f} ns window, expected about {expected:.0f}")
    worst = float(np.max(np.abs(shifts)))
    if worst > clock_period / 4:
        raise ValueError(f"a P8 edge moved {worst * 1e12:.1f} ps, more than a quarter period: the copies do not match")
    return times, shifts


def extremes(times, shifts, ripple_period):
    """Times of the peak and trough of the sine at the ripple frequency fitted to the shifts.

    Each is the first after the first edge time.
    """
    times = measure.as_vector(times, "edge times", 4)
    shifts = measure.as_vector(shifts, "shifts", 4)
    if times.size != shifts.size:
        raise ValueError(f"{times.size} edge times for {shifts.size} shifts")
    omega = 2 * np.pi / measure.as_scalar(ripple_period, "ripple period", positive=True)
    basis = np.column_stack([np.ones(times.size), np.sin(omega * times), np.cos(omega * times)])
    _, sine, cosine = np.linalg.lstsq(basis, shifts, rcond=None)[0]
    if math.hypot(sine, cosine) == 0:
        raise ValueError("the shifts carry nothing at the ripple frequency")

    # sine sin(wt) + cosine cos(wt) peaks where wt + atan2(cosine, sine) = pi / 2
    peak = (np.pi / 2 - math.atan2(cosine, sine)) / omega
    peak = times[0] + (peak - times[0]) % ripple_period
    trough = peak - ripple_period / 2 if peak - ripple_period / 2 >= times[0] else peak + ripple_period / 2
    return float(peak), float(trough)


def added_pp(t, rippled, quiet, start, window, clock_period, ripple_period=None, margin=0.0):
    """Peak-to-peak P8 jitter added by the ripple over the window.

    A window shorter than ripple_period must hold the peak and the trough of the added jitter at least margin
    inside its ends, or the figure would fall short, so that is checked on a sine fitted to the shifts.
    """
    times, shifts = edge_shifts(t, rippled, quiet, start, window, clock_period)
    if ripple_period is not None and window < ripple_period:
        for name, time in zip(("peak", "trough"), extremes(times, shifts, ripple_period)):
            if not start + margin <= time <= start + window - margin:
                raise ValueError(f"the {name} of the added jitter falls at {time * 1e9:.2f} ns, outside the window "
                                 f"from {(start + margin) * 1e9:.2f} to {(start + window - margin) * 1e9:.2f} ns")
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


def carries_lowest(f_in_hz, f_range):
    """True when the point at f_in_hz runs the corner's lowest lock: the top of the input range does."""
    f_in_hz = measure.as_scalar(f_in_hz, "input frequency", positive=True)
    if len(f_range) != 2:
        raise ValueError(f"the input range needs a lowest and a highest frequency, got {len(f_range)} values")
    low, high = (measure.as_scalar(value, "input range", positive=True) for value in f_range)
    if not low < high:
        raise ValueError(f"the input range {low:.4g} to {high:.4g} Hz is empty")
    return abs(f_in_hz - high) <= 1e-6 * high


def worst_point(results):
    """Name and figure of the point with the largest added jitter, from a {name: figure} table."""
    if not results:
        raise ValueError("no point was measured")
    for name, value in results.items():
        measure.as_scalar(value, f"added jitter at {name}")
    name = max(results, key=lambda key: results[key])
    return name, float(results[name])
