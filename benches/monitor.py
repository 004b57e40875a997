#!/usr/bin/env python3
"""Monitor crossing against the waveforms"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from parade_tap import blocks, interp, lockpoint, measure, spice  # noqa: E402

# The sampler crossing lies about 2 codes below the code at which CKOUT meets CK and the waveform crossing
# within one code of it, so a sweep from 5 codes below to 3 above holds both
SWEEP_CODES = 9
CODES_BELOW = 5
SETTLE_PERIODS = 2
START_PERIODS = 4

# The latch of pt_sampler_n gives the operating point several solutions. Which options converge changed with a
# millivolt of VREG at ss_cold, and the rshunt sets of the lock search failed on the tt sweep, so the plain set
# is tried first.
SOLVER_OPTIONS = (".options method=trap", *lockpoint.SOLVER_OPTIONS)
CODE_EDGE = 20e-12
# A 3 ps step moved the CKOUT edges by 0.03 ps from a 2 ps step at tt and saved a tenth of the CPU, and 5 ps
# aborted. A run that aborts at 3 ps is repeated at 2 ps.
STEPS = (3e-12, 2e-12)
STAGE_EDGE = 30e-12
STAGE_SOURCE_OHMS = 200
LEAD_IN_STAGES = 2


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def control_table():
    with open(ROOT / "model" / "control.toml", "rb") as handle:
        table = tomllib.load(handle)
    samples = measure.as_count(table.get("monitor_samples"), "monitor_samples")
    if samples % 2:
        raise ValueError(f"monitor_samples {samples} is odd, so half of it is no whole count")
    return samples


def stage_sources(period, vreg, first):
    """Stand-in stage outputs P0 to P7 and their complements, one spacing of T/8 apart."""
    lines = []
    high = period / 2 - STAGE_EDGE
    for k in range(8):
        delay = first + k * period / 8
        lines += [
            f"Vp{k} sp{k} 0 PULSE(0 {vreg:.4f} {delay:.5e} {STAGE_EDGE:.3e} {STAGE_EDGE:.3e} {high:.5e} {period:.5e})",
            f"Vn{k} sn{k} 0 PULSE({vreg:.4f} 0 {delay:.5e} {STAGE_EDGE:.3e} {STAGE_EDGE:.3e} {high:.5e} {period:.5e})",
            f"Rp{k} sp{k} p{k} {STAGE_SOURCE_OHMS}",
            f"Rn{k} sn{k} n{k} {STAGE_SOURCE_OHMS}",
            f"Cp{k} p{k} 0 {{0.15f*wire}}",
            f"Cn{k} n{k} 0 {{0.15f*wire}}",
            f"Xtap{k} p{k} n{k} ph{k} nh{k} vreg 0 pt_tapbuf",
            f"Cph{k} ph{k} 0 {{1f*wire}}",
            f"Cnh{k} nh{k} 0 {{1f*wire}}",
        ]
    return lines


def deck(env, point, vectors, schedule, stop, data, step, options):
    vdd = env["vdd"]
    period = 1 / env["fin"]
    band = point["band"]
    ph = " ".join(f"ph{k}" for k in range(8))
    nh = " ".join(f"nh{k}" for k in range(8))
    lane = " ".join(name.lower() for name in interp.bit_names())
    saved = ["v(ck)", "v(ckout)", "v(mon)", "v(monb)"]

    # P0 follows the input edge by the lead-in stages, as in the locked line
    first = lockpoint.FIRST_EDGE + LEAD_IN_STAGES * period / 8
    lines = [
        "* monitor sweep against the waveforms",
        *lockpoint.includes(env)[:2],
        "",
        "* supply, line supply at the lock point and input clock",
        f"Vdd vdd 0 {vdd:g}",
        f"Vreg vreg 0 {point['vreg']:.4f}",
        lockpoint.clock_source(period, vdd),
        f"Rck cksrc ckin {lockpoint.SOURCE_OHMS}",
        f"Vb0 b0 0 {vdd if band & 1 else 0:g}",
        f"Vb1 b1 0 {vdd if band & 2 else 0:g}",
        "",
        "* input buffer with the loads of CK in pt_dll",
        "Xinbuf ckin ck ckb vdd 0 pt_inbuf",
        "Xbias vbn vbp vdd 0 pt_bias",
        "Xlead ck ckb l1p l1n b0 b1 vreg 0 pt_stage",
        "Xnext l1p l1n l2p l2n b0 b1 vreg 0 pt_stage",
        "Xdiv ck clkdiv vdd 0 pt_div8",
        "Xckdet ck vbp ckloss vdd 0 pt_ckdet",
        "",
        "* stand-in stage outputs through the tap buffers",
        *stage_sources(period, point["vreg"], first),
        "",
        "* lane interpolator and monitor sampler",
        f"Xinterp {ph} {nh} {lane} vbp ckout vdd 0 pt_interp",
        "Xmonitor ck ckb ckout mon monb vdd 0 pt_sampler_n",
        "",
        "* wire loads",
        *(f"C{net} {net} 0 {{0.15f*wire}}" for net in ("ckin", "ck", "ckb", "ckout", "mon", "monb", "vbn", "vbp",
                                                        "l1p", "l1n", "l2p", "l2n", "clkdiv", "ckloss")),
        "",
        "* lane code from the decoder",
        *interp.code_sources(vectors, schedule, vdd, CODE_EDGE),
        "",
        f".save {' '.join(saved)}",
        options,
        ".control",
        f"tran 1p {stop:.6e} 0 {step:.0e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(saved)}",
        f"echo {spice.MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def converged(build, folder, name):
    """Run the deck with each set of solver options in turn until its operating point converges."""
    for options in SOLVER_OPTIONS:
        try:
            return spice.run(build(options), folder, name, minutes=10)
        except spice.SimulationError as failure:
            if not lockpoint.NO_OPERATING_POINT.search(str(failure)) or options == SOLVER_OPTIONS[-1]:
                raise
            print(f"{name}: no operating point with {options}, trying the next options", flush=True)


def run(env, name, build, stop):
    """Waveforms of the deck that build(step, options) makes."""
    for step in STEPS:
        try:
            converged(lambda options: build(step, options), env["folder"], name)
            break
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or step == STEPS[-1]:
                raise
            print(f"{name}: {failure}, repeating at {STEPS[-1] * 1e12:.0f} ps", flush=True)
    path = env["folder"] / f"{name}.txt"
    wave = spice.read_wrdata(path)
    path.unlink()
    if wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s")
    return wave


def offsets(wave, vdd, period, start, stop):
    """CKOUT rising edges from start to stop, each less its nearest CK rising edge."""
    t = wave["time"]
    references = measure.crossings(t, wave["v(ck)"], vdd / 2, "rise")
    edges = measure.crossings(t, wave["v(ckout)"], vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise ValueError(f"no CKOUT edge from {start * 1e12:.0f} to {stop * 1e12:.0f} ps")
    return edges, interp.signed_offsets(edges, references, period)


def main():
    started = cpu_seconds()
    env = blocks.signoff_environment("monitor", frequency=True)
    vdd, fin = env["vdd"], env["fin"]
    period = 1 / fin
    samples = control_table()
    print(f"monitor: corner {env['corner']}, {fin / 1e9:.2f} GHz, {samples} samples a code", flush=True)

    # Read the lane vectors and the lock point
    vectors = interp.lane_vectors(ROOT, env["folder"])
    point = lockpoint.lock_point(env, fin, env["folder"] / "lock")
    print(f"monitor: band {point['band']}, VREG {point['vreg']:.4f} V at the lock point", flush=True)

    # Place the sweep from the CKOUT edge of code 0
    stop = (START_PERIODS + 1) * period
    probe = run(env, "probe",
                lambda step, options: deck(env, point, vectors, [(0.0, 0)], stop, "probe.txt", step, options), stop)
    _, offset = offsets(probe, vdd, period, START_PERIODS * period - period, stop)
    expected = np.mod(-offset[-1], period) / (period / 128)
    first = int(round(expected)) - CODES_BELOW
    codes = [(first + k) % interp.CODES for k in range(SWEEP_CODES)]
    print(f"monitor: code 0 edge {offset[-1] * 1e12:+.1f} ps from CK, crossing expected near code {expected:.1f}, "
          f"sweep from code {codes[0]}", flush=True)

    # Switch codes half a period away from the CK edge, where the CKOUT edges near the crossing lie
    hold = SETTLE_PERIODS + samples
    ck_edge = lockpoint.FIRST_EDGE + START_PERIODS * period
    switches = [ck_edge + period / 2 + k * hold * period for k in range(SWEEP_CODES + 1)]
    stop = switches[-1] + period
    schedule = [(0.0, codes[0])] + list(zip(switches[1:-1], codes[1:]))
    wave = run(env, "sweep",
               lambda step, options: deck(env, point, vectors, schedule, stop, "sweep.txt", step, options), stop)

    # Count the ones of MON after the settling of each code, and time its CKOUT edges
    t = wave["time"]
    counts, mean_offsets = [], []
    for k, code in enumerate(codes):
        begin = switches[k] + SETTLE_PERIODS * period
        end = switches[k + 1]
        levels = interp.sampler_levels(t, wave["v(ckout)"], wave["v(mon)"], wave["v(monb)"], vdd, begin, end)
        if len(levels) != samples:
            raise ValueError(f"code {code}: {len(levels)} decisions, expected {samples}")
        _, code_offsets = offsets(wave, vdd, period, begin, end)
        counts.append(sum(levels))
        mean_offsets.append(float(np.mean(code_offsets)))
        print(f"monitor: code {code:3d}  ones {counts[-1]:2d}/{samples}  CKOUT - CK {mean_offsets[-1] * 1e12:+7.2f} ps",
              flush=True)

    # Compare the sweep's crossing with the one read from the edges
    found = interp.sweep_crossing(counts, samples)
    read = interp.waveform_crossing(mean_offsets)
    if found is None:
        raise ValueError("the sweep found no crossing")
    if read is None:
        raise ValueError("the CKOUT edge does not pass the CK edge over the sweep")
    error = abs(found - read)
    cpu = cpu_seconds() - started
    print(f"note: sweep crossing at code {codes[found]}, waveform crossing at code {(codes[0] + read) % 128:.2f}")
    print(f"note: {samples} consecutive decisions a code after {SETTLE_PERIODS} periods, stand-in stage outputs "
          f"through the tap buffers at VREG {point['vreg']:.4f} V, band {point['band']}")
    print(f"note: cpu {cpu:.0f} s")
    print(f"code_error = {error:.4g}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lockpoint.LockError, ValueError) as failure:
        print(f"monitor: failed, {failure}", file=sys.stderr)
        sys.exit(1)
