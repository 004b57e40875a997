"""Model figures"""

import hashlib
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "python") not in sys.path:
    sys.path.insert(0, str(ROOT / "python"))

from parade_tap import measure  # noqa: E402

from model.loop import Loop  # noqa: E402
from model.search import accepted_band, control_table  # noqa: E402

STEP_SHARE = 1 / 16

# Resolution of a start case's trajectory, and the fields of one cycle of it
SIGNATURE_VOLTS = 1e-6
SIGNATURE_SECONDS = 1e-15
SIGNATURE_FIELDS = ("fin_hz", "band", "icp", "preset", "pden", "lock", "cal_fail", "vctrl", "vreg", "delay")
SETTLE_WINDOW = 20
SETTLE_PERIODS = 400
RESPONSE_PERIODS = 200


def step_response(params, fin_hz, band, icp, vctrl, enable_period, step_period, periods, armed="fb", settled=False):
    """D - T of every period from a preset VCTRL, PDEN rising at one period and a late T/16 input step at another.

    The run starts with bias and pump settled, as a loop run from its operating point does. A settled run starts
    with the PFD already armed at the lock point, so that it has no arming pair.
    """
    if not 0 <= enable_period < step_period < periods:
        raise ValueError("needs enable period < step period < periods")
    loop = Loop(params, fin_hz, vctrl, band=band, icp=icp, armed=armed, time_s=params.t_start_s)
    if settled:
        if enable_period:
            raise ValueError("a settled run has PDEN high from the first period")
        loop.start_armed()
    for index in range(periods):
        if index == step_period:
            loop.phase_s += STEP_SHARE / fin_hz
        loop.period(band, icp, preset=False, pden=index >= enable_period)
    return np.array([record.error for record in loop.history])


def response_bandwidth(errors, fin_hz, step_period, window=SETTLE_WINDOW):
    """Bandwidth from the decay after the step, each period less the mean of the window before it."""
    errors = measure.as_vector(errors, "errors", step_period + 5)
    before = errors[:step_period]
    if before.size < window:
        raise ValueError(f"only {before.size} periods before the step, needs {window}")
    static = float(np.mean(before[-window:]))
    noise = float(np.std(before[-window:]))
    return peak_bandwidth(errors[step_period + 1:] - static, fin_hz, noise)


def peak_bandwidth(response, fin_hz, noise=0.0):
    """Bandwidth of a response to a late input step, fitted from its peak down to 5 % of it or three times noise.

    The model and the transistor loop are read by this one fit.
    """
    response = measure.as_vector(response, "response", 2)
    peak = int(np.argmax(np.abs(response)))

    # A late input step must leave the line longer
    if response[peak] <= 0:
        raise ValueError("the line delay fell after a late input step")
    try:
        return measure.decay_bandwidth(response[peak:], fin_hz, noise)
    except ValueError as short:
        # A loop that settles within a period or overshoots leaves too few samples of one sign to fit
        ratio = decay_ratio(response[peak:], max(3 * noise, 1e-3 * abs(response[peak])))
        if ratio is None:
            raise short
        return sampled_bandwidth(ratio, fin_hz)


def decay_ratio(response, floor):
    """Least-squares ratio of each period's error to the one before, over the samples above floor, sign kept."""
    response = measure.as_vector(response, "response", 2)
    above = np.flatnonzero(np.abs(response) < floor)
    usable = response[: above[0]] if above.size else response
    if usable.size < 2:
        return None
    return float(np.dot(usable[:-1], usable[1:]) / np.dot(usable[:-1], usable[:-1]))


def sampled_bandwidth(ratio, fin_hz):
    """-3 dB frequency of the sampled first-order loop a / (z - (1 - a)) with 1 - a = ratio.

    A loop with no -3 dB point below half the reference frequency is given that frequency.
    """
    if not -1 < ratio < 1:
        raise ValueError(f"a decay ratio of {ratio:.4f} per period is not a settling loop")
    gain = 1 - ratio
    if ratio == 0:
        return fin_hz / 2
    cosine = (1 + ratio * ratio - 2 * gain * gain) / (2 * ratio)
    if not -1 <= cosine <= 1:
        return fin_hz / 2
    return fin_hz * float(np.arccos(cosine)) / (2 * np.pi)


def model_bandwidth(params, fin_hz, control=None):
    """Bandwidth at the lock point of the band the search accepts, and that point."""
    control = control or control_table()
    band, vctrl, vreg = accepted_band(params, fin_hz, control)
    icp = control["icp_by_band"][band]
    errors = step_response(params, fin_hz, band, icp, vctrl, 0, SETTLE_PERIODS, SETTLE_PERIODS + RESPONSE_PERIODS,
                           settled=True)
    if not np.all(np.isfinite(errors[1:])):
        raise ValueError(f"the model line stopped at {fin_hz / 1e9:.3f} GHz in band {band}")
    settled = errors[SETTLE_PERIODS - SETTLE_WINDOW:SETTLE_PERIODS]
    if np.ptp(settled) > 0.1e-12:
        raise ValueError(f"the model did not settle before the step at {fin_hz / 1e9:.3f} GHz")
    bandwidth = response_bandwidth(errors, fin_hz, SETTLE_PERIODS)
    return {"fin_hz": fin_hz, "band": band, "icp": icp, "vctrl": vctrl, "vreg": vreg, "bandwidth_hz": bandwidth,
            "static_s": float(np.mean(settled))}


def agreement_pct(measured, modelled, step_period, window=SETTLE_WINDOW):
    """Largest difference of the two step responses over the peak of the measured one, in %.

    Both are D - T per period on the same stimulus and the same period count. Each response is taken from the
    period after the step, less its own mean over the window before the step.
    """
    measured = measure.as_vector(measured, "measured errors", step_period + 2)
    modelled = measure.as_vector(modelled, "modelled errors", step_period + 2)
    if measured.size != modelled.size:
        raise ValueError(f"{measured.size} measured periods, {modelled.size} modelled")
    if step_period < window:
        raise ValueError(f"only {step_period} periods before the step, needs {window}")

    # Subtract each static error, then compare after the step
    responses = [errors[step_period + 1:] - np.mean(errors[step_period - window:step_period])
                 for errors in (measured, modelled)]
    peak = float(np.max(np.abs(responses[0])))
    if peak == 0:
        raise ValueError("the measured response is flat")
    return float(100 * np.max(np.abs(responses[0] - responses[1])) / peak)


def sweep(low_hz, high_hz, count):
    if count < 2 or not 0 < low_hz < high_hz:
        raise ValueError("a sweep needs two or more frequencies over a rising range")
    return [float(f) for f in np.linspace(low_hz, high_hz, count)]



def case_signature(rows):
    """Digest of a start case's trajectory from the first cycle with PDEN high.

    Each row is one CLKDIV cycle in the order of SIGNATURE_FIELDS. The voltages are taken to 1 uV and the delay to
    1 fs, so two cases whose loops run the same way after the preset give the same digest, and a case that the model
    runs differently in any cycle gives another. A run in which PDEN never rose is taken whole.
    """
    if not isinstance(rows, (list, tuple)) or not rows:
        raise ValueError("a start case needs one or more cycles of trajectory")
    cells = []
    for number, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or len(row) != len(SIGNATURE_FIELDS):
            raise ValueError(f"cycle {number} of the trajectory has no {len(SIGNATURE_FIELDS)} fields: {row!r}")
        values = dict(zip(SIGNATURE_FIELDS, row))
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"cycle {number}: {name} = {value!r} is not a number")
            if name != "delay" and not math.isfinite(value):
                raise ValueError(f"cycle {number}: {name} = {value!r} is not finite")
        delay = values["delay"]
        cells.append((
            round(values["fin_hz"]),
            *(int(values[name]) for name in ("band", "icp", "preset", "pden", "lock", "cal_fail")),
            round(values["vctrl"] / SIGNATURE_VOLTS),
            round(values["vreg"] / SIGNATURE_VOLTS),
            round(delay / SIGNATURE_SECONDS) if math.isfinite(delay) else None,
        ))

    # Start at the first cycle with PDEN high
    first = next((number for number, cell in enumerate(cells) if cell[4]), 0)
    return hashlib.sha256(repr(cells[first:]).encode()).hexdigest()
