"""Synthetic closed-loop runs"""

import math

import numpy as np

PS = 1e-12
NS = 1e-9
VDD = 0.7
VREG = 0.42
WINDOW = (0.45, 0.665)
CYCLES = 92
STEP_CYCLE = 60
ENABLE_CYCLE = 3
FAR_SHARE = 0.05
EDGE_TIME = 8 * PS
TAP_BUFFER = 12 * PS
SETTLE_TIME = 6 * NS
DEFAULT_SPACING = (0.0, 0.0, 0.0, 2 * PS, 0.0, 0.0, 0.0)


def square(t, rises, falls):
    """A level from -1 to 1, smooth between edges, that crosses zero exactly at each rise and fall."""
    edges = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(edges)
    edges, signs = edges[order], signs[order]

    # Follow the nearest edge, whose tanh is odd about its crossing
    later = np.clip(np.searchsorted(edges, t), 1, edges.size - 1)
    nearest = np.where(t - edges[later - 1] < edges[later] - t, later - 1, later)
    return signs[nearest] * np.tanh((t - edges[nearest]) / EDGE_TIME)


def tap_pair(t, rises, period):
    """True and complement at VREG swing whose difference rises through zero at rises."""
    level = square(t, rises, rises + period / 2)
    return VREG / 2 * (1 + level), VREG / 2 * (1 - level)


def logic(t, final, initial):
    """A logic output that holds initial until the loop settles, then final."""
    return VDD * np.where(t < SETTLE_TIME, initial, final).astype(float)


def enable_time(fin):
    """PDEN rise half a period ahead of the input edge of ENABLE_CYCLE."""
    period = 1 / fin
    return (ENABLE_CYCLE - 0.5) * period + period / 4


def delay_errors(period, static, bandwidth, approach=None, start=-15 * PS, step_bandwidth=None,
                 far_bandwidth=None, cycles=CYCLES, step_cycle=STEP_CYCLE, drift=0.0, pattern=None, step=True):
    """D - T of every P8 edge against the P0 edge it meets, with the spike of the phase step.

    Edge k meets the P0 edge of cycle k + 1. The line holds its preset error until the edges after PDEN, and
    settles at far_bandwidth while it is more than FAR_SHARE of a period from lock. A drift a period and a
    pattern of eight periods, as CLKDIV leaves, run through the whole run, the step included.
    """
    k = np.arange(cycles)
    ratio = math.exp(-2 * math.pi * bandwidth * period)
    far_ratio = math.exp(-2 * math.pi * (far_bandwidth or bandwidth) * period)
    step_ratio = math.exp(-2 * math.pi * (step_bandwidth or bandwidth) * period)

    # Approach the static error once the loop is enabled
    approach = ratio if approach is None else approach
    distance = np.full(cycles, start - static)
    for index in range(max(ENABLE_CYCLE - 1, 1), cycles):
        far = abs(distance[index - 1]) > FAR_SHARE * period
        distance[index] = distance[index - 1] * (far_ratio if far else approach)
    settling = static + distance

    # Decay back after the loop has lengthened the line by its share of the step
    after = np.clip(k - step_cycle, 0, None)
    response = static + (1 - step_ratio) * period / 16 * step_ratio ** after

    errors = np.where(k < step_cycle, settling, response) if step else settling
    if step:
        errors[step_cycle - 1] = static - period / 16
    errors += drift * (k - step_cycle)
    if pattern is not None:
        errors += np.asarray(pattern)[k % len(pattern)]
    return errors


def loop_run(fin=3.2e9, static=-1.5 * PS, bandwidth=100e6, spacing=DEFAULT_SPACING,
             lag=90 * PS, clock_delay=17 * PS, hl=(0, 0, 1), rails=(0, 0), vctrl=0.55,
             approach=None, start=-15 * PS, step_bandwidth=None, far_bandwidth=None, railsr=0, cycles=CYCLES,
             step_cycle=STEP_CYCLE, drift=0.0, pattern=None, step=True):
    """Waveforms of a loop run, keyed as the loop bench writes them, on a 1 ps grid, with or without the step."""
    period = 1 / fin
    t = np.arange(0.0, cycles * period, 1 * PS)
    data = {"time": t}

    # Place P0 behind the input clock, which steps by T/16 at step_cycle
    k = np.arange(cycles + 1)
    p0 = k * period + period / 4 + lag + np.where(k >= step_cycle, period / 16 if step else 0.0, 0.0)
    p8 = p0[1:] + delay_errors(period, static, bandwidth, approach, start, step_bandwidth, far_bandwidth, cycles,
                               step_cycle, drift, pattern, step)
    p0 = p0[:-1]

    # Spread the raw taps along the line
    for tap in range(9):
        rises = p0 + tap * (p8 - p0) / 8
        data[f"v(xdut.xcore.p{tap})"], data[f"v(xdut.xcore.n{tap})"] = tap_pair(t, rises, period)

    # Drive the tap lines with the given spacing errors, P0 to P1 first
    offsets = TAP_BUFFER + np.arange(8) * period / 8 + np.concatenate([[0.0], np.cumsum(spacing)])
    for tap in range(8):
        data[f"v(ph{tap})"], data[f"v(nh{tap})"] = tap_pair(t, p0 + offsets[tap], period)

    # Settle the flags and VCTRL before the step
    for name, level in zip(("v(hl0)", "v(hl1)", "v(hl2)", "v(railhi)", "v(raillo)", "v(railsr)"), (*hl, *rails, railsr)):
        data[name] = logic(t, level, 1 - level)
    data["v(xdut.vctrl)"] = np.interp(t, [0.0, SETTLE_TIME], [0.5, vctrl])

    # Drop the sampler clock a fixed time after every P0 rise
    falls = p0 + clock_delay
    data["v(xdut.xcore.ck0)"] = VDD / 2 * (1 + square(t, falls + period / 2, falls))
    return data


def spacing_errors(spacing):
    """All eight spacing errors, the wrap from P7 to the next P0 last."""
    return [*spacing, -sum(spacing)]
