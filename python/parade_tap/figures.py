"""Block bench figures"""

import numpy as np

from parade_tap import measure
from parade_tap.measure import as_scalar, as_vector


# Samplers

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
