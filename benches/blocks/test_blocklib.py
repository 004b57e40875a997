"""Measurement helper tests"""

import numpy as np
import pytest

from blocklib import crossings, pulses


def square(widths, starts, step=0.1e-12, stop=1e-9, edge=2e-12):
    t = np.arange(0, stop, step)
    x = np.zeros_like(t)
    for start, width in zip(starts, widths):
        x = np.maximum(x, np.clip((t - start) / edge, 0, 1) * np.clip((start + width + edge - t) / edge, 0, 1))
    return t, x


def test_crossing_of_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    x = t / 1e-9
    rising = crossings(t, x, 0.25, True)
    assert len(rising) == 1 and rising[0] == pytest.approx(0.25e-9, rel=1e-6)
    assert len(crossings(t, x, 0.25, False)) == 0


def test_pulse_widths_in_both_orders():
    for widths in ((20e-12, 45e-12), (45e-12, 20e-12)):
        t, x = square(widths, (100e-12, 500e-12))
        found = pulses(t, x, 0.5)
        assert [round(w * 1e12, 1) for _, w in found] == [round(w * 1e12, 1) for w in widths]
        assert found[0][0] < found[1][0]


def test_unfinished_pulse_is_dropped():
    t, x = square((50e-12,), (980e-12,))
    assert pulses(t, x, 0.5) == []


def test_garbled_input_fails():
    with pytest.raises((ValueError, IndexError, TypeError)):
        crossings(np.arange(5.0), np.arange(4.0), 0.5)
