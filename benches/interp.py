#!/usr/bin/env python3
"""Interpolator INL on the locked line"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from parade_tap import blocks, interp, lockpoint, measure, spice  # noqa: E402

SETTLE_PERIODS = 6
CODE_EDGE = 20e-12

# With pt_sampler_n on CKOUT, trap aborted with "timestep too small" at 4 ps and at 3 ps and gear at 4 ps,
# each a few nanoseconds in, as the sampler started to evaluate, and gear at 3 ps at two of six points. Trap at
# 2 ps and at 2.5 ps has not aborted, and a run that does is repeated with gear at 2 ps. Against 2 ps, the 2.5 ps
# step moved inl_ps by -0.070 to +0.048 ps at the six corner points for about 15 % fewer Newton iterations
# (doc/attempts/bench_cpu.md, "Cuts after the host a fifth slower"). Newton iterations stop at reltol 1e-2, vntol
# 0.1 mV and abstol 1 nA, which took 8 % off the iterations of the first 12 ns at tt and 2.4 GHz against reltol 3e-3
# and moved inl_ps by at most 0.01 ps at the six points ("Cuts after the project's CI at 224 core-minutes"). Trap at
# 3 ps ran through there but cut its step at tt and 3.2 GHz into 30,738 time points against 19,414 at 2.5 ps.
RUNS = ((2.5e-12, "method=trap reltol=1e-2 vntol=1e-4 abstol=1e-9 klu"), (2e-12, "method=gear reltol=3e-3 klu"))

# Codes change a quarter period after the CKOUT edge of the code before, so that each code has most of a
# period to settle ahead of its own edge
SWITCH_LAG = 0.25

# CK to P0 is the input buffer and two lead-in stages, then the tap buffer and the interpolator, which is
# about 110 ps at code 0; the run checks the guess and is repeated once from the measured edge
LEAD_IN_STAGES = 2
FIXED_DELAY_GUESS = 130e-12


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def schedule(first_edge, period, codes):
    """Switch time of each code and the bound that ends the last window."""
    window = period * (1 + 1 / codes)
    start = first_edge + SWITCH_LAG * period
    return [start + code * window for code in range(codes + 1)]


def deck(env, point, vectors, switches, start, data, step, options):
    period = 1 / env["fin"]
    codes = [(0.0, 0)] + [(time, code) for code, time in enumerate(switches[:-1])]
    stop = switches[-1] + 0.1 * period
    saved = ["v(ck)", "v(ckout)", "i(vddi)"] + [f"v({side}h{k})" for k in range(9) for side in "pn"]
    lines = [
        "* interpolator INL on the locked line",
        *interp.lane_circuit(env, point, vectors, codes, CODE_EDGE),
        *interp.initial_conditions(start),
        "",
        f".save {' '.join(saved)}",
        f".options {options}",
        ".control",
        f"tran 1p {stop:.6e} 0 {step:.3g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(saved)}",
        f"echo {spice.MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def tap_phases(wave, references, period, start, stop=np.inf):
    """Phase of the last rising edge of each tap line PH0 to PH8 from start to stop."""
    t = wave["time"]
    phases = []
    for k in range(9):
        edges = measure.diff_crossings(t, wave[f"v(ph{k})"], wave[f"v(nh{k})"])
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size == 0:
            raise ValueError(f"tap line {k} has no edge from {start * 1e12:.0f} ps on")
        phases.append(interp.edge_phases(edges[-1:], references, period)[0])
    return np.array(phases)


def simulate(env, point, vectors, start, first_edge, attempt):
    period = 1 / env["fin"]
    switches = schedule(first_edge, period, interp.CODES)
    for run, (step, options) in enumerate(RUNS):
        name = f"interp{attempt}_{run + 1}"
        text, stop = deck(env, point, vectors, switches, start, f"{name}.txt", step, options)
        try:
            spice.run(text, env["folder"], name, minutes=15)
            break
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or (step, options) == RUNS[-1]:
                raise
            print(f"interp: the run with {options} stopped short, repeating with {RUNS[-1][1]} (see {name}.log)",
                  flush=True)
    path = env["folder"] / f"{name}.txt"
    wave = spice.read_wrdata(path)
    path.unlink()
    if wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s")
    return wave, switches, f"{step * 1e12:g} ps step, {options}"


def main():
    started = cpu_seconds()
    env = blocks.signoff_environment("interp", frequency=True)
    vdd, fin = env["vdd"], env["fin"]
    period = 1 / fin
    print(f"interp: corner {env['corner']}, {fin / 1e9:.2f} GHz", flush=True)

    # Read the lane vectors from the decoder
    vectors = interp.lane_vectors(ROOT, env["folder"])
    print(f"interp: {len(vectors)} lane codes from the RTL decoder", flush=True)

    # Find the lock point that the band search accepts
    point = lockpoint.lock_point(env, fin, env["folder"] / "lock")
    searched = cpu_seconds() - started
    print(f"interp: band {point['band']}, VCTRL {point['vctrl']:.4f} V, VREG {point['vreg']:.4f} V, "
          f"REF to FB {point['delay_s'] * 1e12:.2f} ps", flush=True)

    # Start the sweep from the operating point
    start = interp.start_state(env, point, vectors, CODE_EDGE)

    # Sweep every code once, repeating the run when the guessed edge of code 0 was too far off
    first_edge = lockpoint.FIRST_EDGE + SETTLE_PERIODS * period
    guess = (LEAD_IN_STAGES / 8) * period + FIXED_DELAY_GUESS
    for attempt in (1, 2):
        wave, switches, run = simulate(env, point, vectors, start, first_edge + guess, attempt)
        t = wave["time"]
        references = measure.crossings(t, wave["v(ck)"], vdd / 2, "rise")
        edges = measure.crossings(t, wave["v(ckout)"], vdd / 2, "rise")
        settled = edges[(edges > switches[0] - period) & (edges < switches[0])]
        if settled.size != 1:
            raise ValueError(f"{settled.size} CKOUT edges in the period before the first code switch")
        lag = (switches[0] - settled[0]) / period
        if abs(lag - SWITCH_LAG) < 0.2 or attempt == 2:
            break
        print(f"interp: code 0 edge {lag:.2f} periods ahead of the first switch, repeating the run", flush=True)
        guess += (SWITCH_LAG - lag) * period

    # Time every code from its own window
    code_edges = interp.window_edges(edges, switches)
    phases = interp.edge_phases(code_edges, references, period)
    result = interp.linearity(phases, period)
    taps = tap_phases(wave, references, period, switches[-1] - period)
    spacing = interp.linearity(taps[:8], period)
    settle = interp.settling(edges, references, period, switches[0])
    early = tap_phases(wave, references, period, switches[0] - period, switches[0])
    drift = np.mod(taps[0] - early[0] + period / 2, period) - period / 2
    line_delay = np.mod(taps[8] - taps[0] + period / 2, period) - period / 2

    # Average the interpolator supply over the sweep
    inside = (t >= switches[0]) & (t <= switches[-1])
    supply = -np.trapezoid(wave["i(vddi)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])

    # Report the code steps and the figure
    steps = result["steps"] * 1e12
    for sector in range(8):
        row = " ".join(f"{value:5.2f}" for value in steps[sector * 16:(sector + 1) * 16])
        print(f"interp: steps of sector {sector}: {row} ps", flush=True)
    corners = " ".join(f"{result['deviation'][code] * 1e12:+.2f}" for code in range(0, 128, 16))
    print(f"interp: deviation at codes 0, 16, ... 112: {corners} ps", flush=True)
    print(f"note: endpoint line through code 0 with a slope of T/128, the step from code 127 to code 0 counted; "
          f"worst at code {result['inl_code']}")
    print(f"note: best-fit INL {result['inl_fit'] * 1e12:.2f} ps, DNL {result['dnl'] * 1e12:.2f} ps at the step "
          f"after code {result['dnl_code']}, ideal step {period / 128 * 1e12:.3f} ps")
    print(f"note: tap spacing error {spacing['dnl'] * 1e12:.2f} ps worst, PH8 - PH0 - T {line_delay * 1e12:+.2f} ps, "
          f"PH0 moved {drift * 1e12:+.2f} ps against CK over the sweep")
    print(f"note: code 0 edge moved {settle * 1e12:+.2f} ps over the last of {SETTLE_PERIODS} settle periods")
    print(f"note: interpolator supply {supply * 1e6:.1f} uA, {supply * vdd * 1e3:.3f} mW averaged over the sweep")
    print(f"note: band {point['band']}, VCTRL {point['vctrl']:.4f} V, VREG {point['vreg']:.4f} V, "
          f"{run}, CKOUT loaded by pt_sampler_n, transient started from the operating point with uic")
    cpu = cpu_seconds() - started
    print(f"note: cpu {cpu:.0f} s, of which the lock search {searched:.0f} s")
    print(f"inl_ps = {result['inl'] * 1e12:.4g}")
    print(f"dnl_ps = {result['dnl'] * 1e12:.4g}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lockpoint.LockError, ValueError) as failure:
        print(f"interp: failed, {failure}", file=sys.stderr)
        sys.exit(1)
