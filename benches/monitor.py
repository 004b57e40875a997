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

# pt_ctrl sweeps 16 codes, and the sampler crossing lies about 2 codes below the code at which CKOUT meets CK,
# so the sweep runs from 8 codes below that code to 7 above
SWEEP_CODES = 16
CODES_BELOW = 8

# The probe reads the CKOUT edge of its fifth period. The sweep holds its first code for two periods more than
# the others, where it held four. Against four periods, the first code moved by 0.27 ps at tt 2.4 GHz and by
# 1.2 ps at ff_hot 3.2 GHz, the second by 0.04 and 0.20 ps, the third by 0.01 and 0.03 ps and every later code
# by at most 0.01 ps. The first two codes lie 8 and 7 codes below the expected crossing, so neither reaches one.
PROBE_PERIODS = 5
START_PERIODS = 2

# The transient is noiseless, so once a code has settled the circuit repeats itself every period and every
# decision of that code is the same. Two decisions after one settling period stand for the monitor_samples that
# pt_ctrl counts. The bench checks that they agree, and that the CKOUT edges of the codes on either side of
# each crossing lie within a fifth of a code of each other. A code further from both crossings cannot move
# either of them by settling a fraction of a code more. At ff_hot 3.2 GHz the codes at the crossings held within
# 0.21 ps while another code moved by 0.52 ps.
SETTLE_PERIODS = 1
DECISIONS = 2
PERIODIC_CODES = 0.2

# Neither crossing can move with the codes above it, because each is the first of its kind. The sweep therefore
# runs its 9 lowest codes first, and the codes above only when a crossing or the code above it is not among them.
# The waveform crossing lay 5.95 to 7.15 codes above the first code at the three corners and both rates, and the
# sweep crossing below it, so 9 codes hold both crossings and the code above each.
FIRST_CODES = 9

CODE_EDGE = 20e-12

# With pt_sampler_n on CKOUT, trap aborted with "timestep too small" at 4 ps and at 3 ps and gear at 4 ps
# and at 3 ps, each a few nanoseconds in, as the sampler started to evaluate. The sweep clocks the sampler on
# the CK edges most of the time, so it runs at 2.5 ps, which has not aborted at the six corner points, and a run
# that aborts all the same is repeated with gear at 2 ps. Against trap at 2 ps with the default reltol, 2.5 ps
# with Newton iterations stopped at reltol 3e-3 moved code_error by -0.017 to +0.019 codes at those points for
# 18 % fewer iterations of the tt 2.4 GHz sweep (doc/attempts/bench_cpu.md, "Cuts after the host a fifth slower").
RUNS = ((2.5e-12, "method=trap reltol=3e-3 klu"), (2e-12, "method=gear reltol=3e-3 klu"))

# The probe only places the sweep, so it leaves the sampler out and runs at the 4 ps of the lock search
PROBE_RUNS = ((4e-12, "method=trap klu"), (2e-12, "method=trap klu"))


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


def deck(env, point, vectors, schedule, start, stop, data, step, options, sampler=True):
    saved = ["v(ck)", "v(ckout)"] + (["v(mon)", "v(monb)"] if sampler else [])
    lines = [
        "* monitor sweep on the locked line",
        *interp.lane_circuit(env, point, vectors, schedule, CODE_EDGE, sampler=sampler, clock_loads=True),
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
    return "\n".join(lines) + "\n"


def run(env, point, vectors, name, schedule, start, stop, sampler=True):
    """Waveforms of the schedule, started from the given node voltages."""
    if not sampler:
        start = {node: value for node, value in start.items()
                 if not node.startswith("xmonitor.") and node not in ("mon", "monb")}
    runs = RUNS if sampler else PROBE_RUNS
    for step, options in runs:
        text = deck(env, point, vectors, schedule, start, stop, f"{name}.txt", step, options, sampler)
        try:
            spice.run(text, env["folder"], name, minutes=10)
            break
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or (step, options) == runs[-1]:
                raise
            following = runs[runs.index((step, options)) + 1]
            print(f"{name}: the run at {step * 1e12:g} ps with {options} stopped short, repeating at "
                  f"{following[0] * 1e12:g} ps with {following[1]} (see {name}.log)", flush=True)
    path = env["folder"] / f"{name}.txt"
    wave = spice.read_wrdata(path)
    path.unlink()
    if wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s")
    return wave, f"{step * 1e12:g} ps step, {options}"


def offsets(wave, vdd, period, start, stop):
    """CKOUT rising edges from start to stop, each less its nearest CK rising edge."""
    t = wave["time"]
    references = measure.crossings(t, wave["v(ck)"], vdd / 2, "rise")
    edges = measure.crossings(t, wave["v(ckout)"], vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise ValueError(f"no CKOUT edge from {start * 1e12:.0f} to {stop * 1e12:.0f} ps")
    return edges, interp.signed_offsets(edges, references, period)


def schedule_of(codes, period):
    """Code switches of a sweep run, a quarter period after a CK edge and one hold apart, and its schedule."""
    hold = SETTLE_PERIODS + DECISIONS
    ck_edge = lockpoint.FIRST_EDGE + START_PERIODS * period
    switches = [ck_edge + period / 4 + k * hold * period for k in range(len(codes) + 1)]
    return switches, [(0.0, codes[0])] + list(zip(switches[1:-1], codes[1:]))


def sweep(env, point, vectors, start, codes, name, samples):
    """Count, mean CKOUT - CK offset, spread of the CKOUT edges and agreement of the decisions at each code."""
    period = 1 / env["fin"]
    switches, schedule = schedule_of(codes, period)
    wave, how = run(env, point, vectors, name, schedule, start, switches[-1] + period)

    # Read the decisions after the settling of each code, and time its CKOUT edges
    t = wave["time"]
    rows = []
    for k, code in enumerate(codes):
        begin = switches[k] + SETTLE_PERIODS * period
        end = switches[k + 1]
        levels = interp.sampler_levels(t, wave["v(ckout)"], wave["v(mon)"], wave["v(monb)"], env["vdd"], begin, end)
        if len(levels) != DECISIONS:
            raise ValueError(f"code {code}: {len(levels)} decisions, expected {DECISIONS}")
        _, code_offsets = offsets(wave, env["vdd"], period, begin, end)
        count, agree = interp.code_count(levels, samples)
        rows.append((count, float(np.mean(code_offsets)), float(np.ptp(code_offsets)), agree))
    return rows, how


def covered(counts, mean_offsets, samples, total):
    """Whether the codes run so far hold both crossings and the codes next to them, or are all the codes."""
    if len(counts) != len(mean_offsets):
        raise ValueError(f"{len(counts)} counts, {len(mean_offsets)} offsets")
    if len(counts) >= total:
        return True
    found = interp.sweep_crossing(counts, samples)
    read = interp.waveform_crossing(mean_offsets) if len(mean_offsets) >= 2 else None
    if found is None or read is None:
        return False
    return max(found, int(read) + 1) < len(counts)


def main():
    started = cpu_seconds()
    env = blocks.signoff_environment("monitor", frequency=True)
    vdd, fin = env["vdd"], env["fin"]
    period = 1 / fin
    step = period / interp.CODES
    samples = control_table()
    print(f"monitor: corner {env['corner']}, {fin / 1e9:.2f} GHz, {samples} samples a code", flush=True)

    # Read the lane vectors and the lock point
    vectors = interp.lane_vectors(ROOT, env["folder"])
    point = lockpoint.lock_point(env, fin, env["folder"] / "lock")
    searched = cpu_seconds() - started
    print(f"monitor: band {point['band']}, VCTRL {point['vctrl']:.4f} V, VREG {point['vreg']:.4f} V at the lock "
          "point", flush=True)

    # Start every run from the operating point at code 0, found without the divider and the clock detector
    start = interp.start_state(env, point, vectors, CODE_EDGE)

    # Place the sweep from the CKOUT edge of code 0
    stop = PROBE_PERIODS * period
    probe, _ = run(env, point, vectors, "probe", [(0.0, 0)], start, stop, sampler=False)
    t = probe["time"]
    references = measure.crossings(t, probe["v(ck)"], vdd / 2, "rise")
    edges = measure.crossings(t, probe["v(ckout)"], vdd / 2, "rise")
    edges = edges[edges >= stop - period]
    if edges.size == 0:
        raise ValueError("no CKOUT edge in the last period of the probe")
    delay = interp.edge_phases(edges[-1:], references, period)[0]
    expected = np.mod(-delay, period) / step
    first = int(round(expected)) - CODES_BELOW
    codes = [(first + k) % interp.CODES for k in range(SWEEP_CODES)]
    print(f"monitor: code 0 edge {delay * 1e12:.1f} ps after CK, crossing expected near code {expected:.1f}, "
          f"sweep from code {codes[0]}", flush=True)

    # Run the lowest codes, and the codes above them only when a crossing needs them
    runs = [sweep(env, point, vectors, start, codes[:FIRST_CODES], "sweep", samples)]
    rows = list(runs[0][0])
    if not covered([row[0] for row in rows], [row[1] for row in rows], samples, len(codes)):
        print(f"monitor: a crossing or a code next to it is not among codes {codes[0]} to {codes[FIRST_CODES - 1]}, "
              f"so codes {codes[FIRST_CODES]} to {codes[-1]} run too, after code {codes[FIRST_CODES - 1]} again",
              flush=True)
        runs.append(sweep(env, point, vectors, start, codes[FIRST_CODES - 1:], "sweep_upper", samples))
        rows += runs[1][0][1:]
    counts = [row[0] for row in rows]
    mean_offsets = [row[1] for row in rows]
    spreads = [row[2] for row in rows]
    split = [code for code, row in zip(codes, rows) if not row[3]]
    for code, (count, offset, _, _) in zip(codes, rows):
        print(f"monitor: code {code:3d}  ones {count:2d}/{samples}  CKOUT - CK {offset * 1e12:+7.2f} ps", flush=True)
    how = "; ".join(dict.fromkeys(run[1] for run in runs))

    # Compare the sweep's crossing with the one read from the edges
    found = interp.sweep_crossing(counts, samples)
    read = interp.waveform_crossing(mean_offsets)
    if found is None:
        raise ValueError("the sweep found no crossing")
    if read is None:
        raise ValueError("the CKOUT edge does not pass the CK edge over the sweep")

    # Check that the codes around both crossings had settled
    around = sorted({found - 1, found, int(read), min(int(read) + 1, len(rows) - 1)})
    spread = max(spreads[k] for k in around)
    if spread > PERIODIC_CODES * step:
        raise ValueError(f"the CKOUT edges of a code next to a crossing spread over {spread * 1e12:.2f} ps, more "
                         f"than {PERIODIC_CODES:g} code, so its decisions cannot stand for {samples}")
    error = abs(found - read)
    cpu = cpu_seconds() - started
    print(f"note: sweep crossing at code {codes[found]}, waveform crossing at code {(codes[0] + read) % 128:.2f}")
    print(f"note: {DECISIONS} decisions a code after {SETTLE_PERIODS} settling period stand for {samples}, because the "
          f"noiseless transient repeats itself once a code has settled; the CKOUT edges of the codes next to the "
          f"crossings agree within {spread * 1e12:.3f} ps, those of every code within {max(spreads) * 1e12:.3f} ps")
    if split:
        print(f"note: the decisions of codes {', '.join(map(str, split))} differ, so their counts are scaled from "
              f"{DECISIONS} decisions")
    if len(rows) < len(codes):
        print(f"note: codes {codes[len(rows)]} to {codes[-1]} were not run, because both crossings and the codes next "
              f"to them lie below them")
    print(f"note: transistor line at band {point['band']}, VCTRL {point['vctrl']:.4f} V, {how}")
    print(f"note: cpu {cpu:.0f} s, of which the lock search {searched:.0f} s")
    print(f"code_error = {error:.4g}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lockpoint.LockError, ValueError) as failure:
        print(f"monitor: failed, {failure}", file=sys.stderr)
        sys.exit(1)
