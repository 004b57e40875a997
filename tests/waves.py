"""Synthetic waveforms for the tests"""

import numpy as np

PS = 1e-12


def time_axis(stop, step=0.5 * PS):
    return np.arange(0.0, stop, step)


def pulse_train(t, rises, falls, ramp=10 * PS, low=0.0, high=1.0):
    """Trapezoid pulses whose mid-level crossings fall exactly at the given rises and falls."""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1)
    return low + (high - low) * v


def clock(t, first, period, ramp=10 * PS, low=0.0, high=1.0, stop=None):
    """A square clock with its first rise at first, stopped after stop."""
    end = t[-1] if stop is None else stop
    rises = np.arange(first, end, period)
    return pulse_train(t, rises, rises + period / 2, ramp, low, high)
