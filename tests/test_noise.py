"""Jitter arithmetic"""

import math

import numpy as np
import pytest

from parade_tap import noise

PERIOD = 1 / 3.2e9


def square_pair(t, edges, period):
    """A (true, complement) pair with rising edges at the given times and falls half a period later, 10 ps ramps."""
    level = np.zeros_like(t)
    for edge in edges:
        level += np.clip((t - edge) / 10e-12 + 0.5, 0, 1) - np.clip((t - edge - period / 2) / 10e-12 + 0.5, 0, 1)
    return 0.1 + 0.3 * level, 0.4 - 0.3 * level


def waves(delay=0.0, moved=2):
    t = np.arange(0, 3e-9, 0.5e-12)
    edges = np.arange(0.1e-9, 2.5e-9, PERIOD)
    later = edges.copy()
    later[moved] += delay
    return t, square_pair(t, edges, PERIOD), square_pair(t, later, PERIOD), edges


# Kick shift reader

def test_later_edge_is_positive_shift():
    t, quiet, kicked, edges = waves(delay=2e-12)
    kicks = edges[:4] - 50e-12
    rise, fall = noise.kick_shifts(t, kicked, quiet, kicks, 1, PERIOD)
    assert rise[2, 0] == pytest.approx(2e-12, abs=1e-15)
    assert np.all(np.abs(np.delete(rise[:, 0], 2)) < 1e-15)
    assert fall[2, 0] == pytest.approx(2e-12, abs=1e-15)

    # Swapped copies give the opposite sign
    rise, _ = noise.kick_shifts(t, quiet, kicked, kicks, 1, PERIOD)
    assert rise[2, 0] == pytest.approx(-2e-12, abs=1e-15)


def test_single_ended_reader_and_edges_per_kick():
    t, quiet, kicked, edges = waves(delay=-1e-12)
    rise, _ = noise.kick_shifts(t, kicked[0], quiet[0], [edges[1] - 20e-12], 3, PERIOD, level=0.25)
    assert rise[0] == pytest.approx([0, -1e-12, 0], abs=1e-15)


def test_reader_rejects_edges_past_next_kick_and_mismatched_copies():
    t, quiet, kicked, edges = waves()
    with pytest.raises(ValueError, match="past the next kick"):
        noise.kick_shifts(t, kicked, quiet, edges[:2] - 50e-12, 2, PERIOD)
    with pytest.raises(ValueError, match="do not match"):
        _, _, far, _ = waves(delay=PERIOD / 3)
        noise.kick_shifts(t, far, quiet, edges[:4] - 50e-12, 1, PERIOD)
    with pytest.raises(ValueError, match="fewer than"):
        noise.kick_shifts(t, kicked, quiet, [2.9e-9], 1, PERIOD)


def test_reader_fails_on_missing_or_garbled_input():
    t, quiet, kicked, edges = waves()
    with pytest.raises(ValueError):
        noise.kick_shifts(t, kicked, quiet, [], 1, PERIOD)
    garbled = (kicked[0].copy(), kicked[1])
    garbled[0][100] = np.nan
    with pytest.raises(ValueError):
        noise.kick_shifts(t, garbled, quiet, edges[:2], 1, PERIOD)
    with pytest.raises(ValueError, match="level"):
        noise.kick_shifts(t, kicked[0], quiet[0], edges[:2], 1, PERIOD)


def test_settled_shift():
    assert noise.settled_shift([[1e-12, 3e-12, 4e-12, 4e-12]]) == pytest.approx([4e-12])
    with pytest.raises(ValueError, match="not settled"):
        noise.settled_shift([[1e-12, 2e-12, 3e-12, 4e-12]])


# Jitter from a known PSD and sensitivity

def test_white_noise_on_a_window_gives_known_jitter():
    # h0 on 6 of 24 kicks spread over the cycle is a window W = T / 4; the charge there has variance S W / 2
    white = 4e-24
    h0 = 2e3
    shifts = np.zeros((24, 1))
    shifts[3:9] = h0
    f = np.geomspace(0.5e-6 / PERIOD, 0.5 / PERIOD, 400)
    fast, slow = noise.edge_psd(f, shifts, PERIOD, white, np.zeros(f.size))
    assert np.all(slow == 0)
    expected = math.sqrt(white / 2 * h0 ** 2 * PERIOD / 4)
    assert noise.rms(f, fast, f[0], f[-1]) == pytest.approx(expected * math.sqrt(1 - 1e-6), rel=1e-6)


def test_white_noise_matches_a_sampled_noise_current():
    rng = np.random.default_rng(7)
    white = 1e-22
    step = PERIOD / 24
    h = np.sin(np.pi * (np.arange(24) + 0.5) / 24) * 1e3
    charges = rng.normal(0, math.sqrt(white / 2 * step), size=(20000, 24))
    shifts = charges @ h
    f = np.geomspace(1e-8 / PERIOD, 0.5 / PERIOD, 400)
    fast, _ = noise.edge_psd(f, h[:, None], PERIOD, white, np.zeros(f.size))
    assert noise.rms(f, fast, f[0], f[-1]) == pytest.approx(np.std(shifts), rel=0.02)


def test_slow_noise_is_coherent_over_the_cycle():
    f = np.geomspace(1e6, 1e9, 50)
    opposite = np.array([[1e3], [-1e3]])
    fast, slow = noise.edge_psd(f, opposite, PERIOD, 0.0, np.full(f.size, 1e-22))
    assert np.all(fast == 0)
    assert np.all(slow < 1e-40)
    _, slow = noise.edge_psd(f, np.abs(opposite), PERIOD, 0.0, np.full(f.size, 1e-22))
    assert slow == pytest.approx(np.full(f.size, (PERIOD * 1e3) ** 2 * 1e-22))


def test_response_of_several_edges_at_low_offset():
    f = np.array([1e3])
    h = noise.response(f, [[1e3, 2e3, 3e3]], PERIOD)
    assert abs(h[0, 0]) == pytest.approx(6e3, rel=1e-6)


def test_high_pass_on_a_flat_spectrum():
    level = 1e-30
    corner = 80e6
    f = np.geomspace(1e6, 1.6e9, 4000)
    kept = noise.rms(f, level * noise.high_pass(f, corner), f[0], f[-1]) ** 2
    expected = level * ((f[-1] - f[0]) - corner * (math.atan(f[-1] / corner) - math.atan(f[0] / corner)))
    assert kept == pytest.approx(expected, rel=1e-4)
    assert noise.high_pass([corner], corner)[0] == pytest.approx(0.5)


def test_held_charge_settles_at_the_loop_gain():
    omega = 2 * math.pi * 80e6
    psd = noise.held_psd([1.0, 80e6], 5e3, 1e-24, 80e6)
    assert psd[0] == pytest.approx((5e3 / omega) ** 2 * 1e-24, rel=1e-9)
    assert psd[1] == pytest.approx(psd[0] / 2, rel=1e-6)


def test_pump_duty():
    assert noise.pump_current(4.0, 2.0, 1.0, 0.5, 0.1) == pytest.approx(0.4 + 0.02 + 1.5)
    with pytest.raises(ValueError):
        noise.pump_current(4.0, 2.0, 1.0, 0.5, 1.2)


# Spectra

def test_flicker_fit_on_a_known_spectrum():
    f = np.geomspace(1e5, 1e7, 5)
    white, corner = noise.fit_flicker(f, 3e-24 * (1 + 4e5 / f))
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert corner == pytest.approx(4e5, rel=1e-6)


def test_flicker_fit_rejects_another_shape_and_bad_input():
    f = np.geomspace(1e5, 1e9, 9)
    with pytest.raises(ValueError, match="misses"):
        noise.fit_flicker(f, 1e-24 * (1 + (1e8 / f) ** 2))
    with pytest.raises(ValueError):
        noise.fit_flicker(f, -np.ones(f.size))
    with pytest.raises(ValueError):
        noise.fit_flicker(f[:3], np.ones(2))
    with pytest.raises(ValueError):
        noise.fit_flicker([1e5], [1e-24])


def test_split_spectrum():
    f = np.geomspace(1e5, 1e10, 11)
    psd = 2e-24 * (1 + 1e6 / f)
    fast, slow = noise.split_spectrum(f, psd, [1e6, 1e8])
    assert fast == pytest.approx(psd[-1])
    assert slow == pytest.approx([2e-24 + 2e-24 - psd[-1], 2e-24 * 1.01 - psd[-1]], rel=1e-3)
    with pytest.raises(ValueError, match="grid"):
        noise.split_spectrum(f, psd, [1e4])


def test_spectrum_file(tmp_path):
    path = tmp_path / "s0.txt"
    path.write_text(" frequency onoise_spectrum\n 1e5 2e-12\n 1e6 1e-12\n")
    f, psd = noise.spectrum(path)
    assert psd == pytest.approx([4e-24, 1e-24])
    with pytest.raises(ValueError):
        noise.spectrum(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e5 2e-12\n 1e6 x\n")
    with pytest.raises(ValueError):
        noise.spectrum(garbled)
    other = tmp_path / "other.txt"
    other.write_text(" frequency inoise_spectrum\n 1e5 2e-12\n")
    with pytest.raises(ValueError, match="onoise_spectrum"):
        noise.spectrum(other)


def test_rms_and_phase_noise():
    f = np.geomspace(1e6, 1e9, 200)
    assert noise.rms(f, np.full(f.size, 1e-30), 1e6, 1e9) == pytest.approx(math.sqrt(1e-30 * (1e9 - 1e6)), rel=1e-4)
    with pytest.raises(ValueError, match="band"):
        noise.rms(f, np.full(f.size, 1e-30), 1e5, 1e9)
    with pytest.raises(ValueError):
        noise.rms(f, np.full(f.size, -1.0), 1e6, 1e9)

    # 1e-30 s^2/Hz at 3.2 GHz: (2 pi 3.2e9)^2 1e-30 / 2 is -96.94 dBc/Hz
    assert noise.phase_noise([1e-30], 3.2e9)[0] == pytest.approx(-96.94, abs=0.01)
