"""Line delay against VCTRL in every band"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "python"))

from parade_tap import lockpoint, measure, spice  # noqa: E402
from parade_tap import tuning as line_tuning  # noqa: E402

VREG_LO = 0.25
VH_MARGIN = 0.06
STEP = 0.035
SPAN = 0.315
F_CLOCK = 2.4e9
EDGE = 25e-12
SOURCE_OHMS = 50
START = 2e-9
SETTLE = 0.9e-9
DWELL = 1.8e-9
BANDS = range(4)
TAPS = range(9)

# Cut a band's 2.4 GHz sweep where the band below predicts that its line stops. The ratio to the band
# below is taken low, so that a wrong cut costs a wasted step rather than a slow step.
RATIO_SHARE = 0.85
STOP_PERIODS = 1.6

# A slow step is clocked at its own period, its predicted delay, which is about where the loop would lock
# there. Predictions from the 2.4 GHz steps run long on a slower clock, because the follower then carries
# less current and VREG sits higher. A step lasts until the last measured edge has arrived with a fifth of its
# predicted delay to spare. At tt the steps so ended 0.36 to 0.68 ns sooner than with half the delay to spare,
# and their delays moved by at most 0.014 % and VREG by at most 0.014 mV. Predictions ran up to 8 % short at
# ss_cold, and a band with a step longer than HELD_MARGIN times its prediction runs again with half to spare.
PERIOD_MARGIN = 1.0
HELD_MARGIN = 1.2
RETRY_MARGIN = 1.5
CLOCK_DELAY = 50e-12
HELD_LEAD = 40e-12
HELD_TAIL = 100e-12

# A 3 ps step on the 2.4 GHz clock gave the delays of 2 ps within 0.42 ps, 0.55 % on the shortest delay
# (band 0 at VH at ff_hot), for about 80 % of the CPU. 4 ps gave 0.65 ps on band 0 at tt.
SWEEP_STEPS = (3e-12, 2e-12, 1e-12)

# The error of the step falls roughly with the square of the delay. Against 3 ps, 4 ps read band 0 at tt 0.30 % long
# at 119 ps and 0.08 % at 218 ps, band 1 0.15 % long at 176 ps and band 3 within 0.04 % from 315 ps up, for 78 % of
# the time points. Bands 2 and 3 therefore sweep at 4 ps, and band 1 where band 0 reads at least 110 ps at VH, which
# moved overlap_pct at tt by 0.11 points. Band 1's delay at VH bounds the overlap of bands 0 and 1, so at ff_hot,
# where band 0 reads 77 ps, band 1 stays at 3 ps. There 4 ps read band 1 0.35 % long at 103 ps, which would have
# moved overlap_pct by 0.39 points.
LONG_SWEEP_STEPS = (4e-12, 3e-12, 2e-12, 1e-12)
LONG_BAND0 = 110e-12

# Measure a slow step only after VREG has settled on the live follower. A 40 mV fall of VREG at ss_cold
# took 3.1 ns to bring the delay within 0.9 % and 6.4 ns within 0.04 % on a 0.306 GHz clock, and 3.4 ns
# within 0.07 % on a 1.34 GHz clock.
LIVE_SETTLE = 3e-9

# A slow run at a 4 ps step gave the delays of the 2 ps step within 0.12 ps (band 3 at ss_cold, 0.96 to
# 2.66 ns) for 56 % of its CPU. 5 ps gave the delays of 4 ps within 0.05 % and VREG within 0.03 mV (band 3 at tt,
# 0.62 to 1.27 ns) for 81 % of the time points. 6 ps stopped 32 ps into the run and 8 ps at the first clock edge.
HELD_STEPS = (5e-12, 4e-12, 2e-12, 1e-12)

# Newton stops at reltol 1e-2, vntol 0.1 mV and abstol 1 nA: at tt, ss_cold and ff_hot overlap_pct moved by at most
# 0.01 points and fmin and fmax by at most 0.01 % (doc/attempts/bench_cpu.md, "Cuts after the project's CI at 224
# core-minutes")
SOLVER = ".options method=trap reltol=1e-2 vntol=1e-4 abstol=1e-9 klu"

# Sweep band 3 on the 2.4 GHz clock to this far below its VREG_LO point, taken with its follower offset
# as far above band 2's as band 2's is above band 1's
VL_MARGIN = 0.005

# Plan band 3's slow steps this far below its VREG_LO and VREFLO points on the follower fit of the 2.4 GHz
# steps, because on a slower clock the follower carries less current and reaches them lower. At ss_cold
# VREG sat 47 to 52 mV higher on a 0.306 GHz clock than on the fit, and 12 mV higher on 1.34 GHz.
VL_LIVE_MARGIN = 0.05

# Extend the lowest slow steps of band 3 to its VREFLO point over no more than this much VREG
EXTEND_LIMIT = 0.04

# Leave out a grid step this close above a window end, which is measured itself
SKIP = 0.015

NO_OPERATING_POINT = re.compile(r"op failed|operating point|initial timepoint", re.IGNORECASE)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"tuning: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def staircase(steps, dwell):
    points = [(0.0, steps[0]), (START, steps[0])]
    t = START
    for v in steps[1:]:
        points += [(t + 10e-12, v), (t + dwell, v)]
        t += dwell
    return points, t


def interp_instance(netlist_text):
    # Load the tap lines with the lane interpolator when the netlist holds it, on code 0
    if ".subckt pt_interp " not in netlist_text.lower():
        return []
    ports = ([f"ph{k}" for k in range(8)] + [f"nh{k}" for k in range(8)]
             + ["vdd", "0", "0", "0", "vdd", "0", "0", "0"] + ["0"] * 16 + ["vbp", "ckout", "vdd", "0"])
    return ["* lane interpolator on code 0", "Xinterp " + " ".join(ports) + " pt_interp",
            "Cckout ckout 0 {0.15f*wire}", ""]


def core_lines(env, band, period, control, netlist_text):
    vdd = float(env["SIGNOFF_VDD"])
    root = os.getcwd()
    taps = " ".join(f"ph{k} nh{k}" for k in TAPS)

    lines = [
        f"* tuning band {band}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{os.path.join(root, "spice", "pt_line.sp")}"',
        f'.include "{os.path.join(root, "spice", "pt_core.sp")}"',
        "",
        "* supply and band",
        f"Vdd vdd 0 {vdd}",
        f"Vb0 b0 0 {vdd if band & 1 else 0}",
        f"Vb1 b1 0 {vdd if band & 2 else 0}",
        "",
        "* input clock",
        f"Vck cksrc 0 pulse(0 {vdd} {CLOCK_DELAY * 1e12:g}p {EDGE} {EDGE} {period / 2 - EDGE:.4g} {period:.6g})",
        f"Rck cksrc ckin {SOURCE_OHMS}",
        "Xinbuf ckin ck ckb vdd 0 pt_inbuf",
        "Xbias vbn vbp vdd 0 pt_bias",
        "",
        *control,
        "",
        "* regulator, line and tap loads",
        f"Xcore ck ckb b0 b1 vctrl vbn ref fb hl0 hl1 hl2 {taps} vreg vdd 0 pt_core",
        "Cref ref 0 {0.15f*wire}",
        "Cfb fb 0 {0.15f*wire}",
        "Cvreg vreg 0 {0.15f*wire}",
        "Cvctrl vctrl 0 {0.15f*wire}",
        "",
    ]
    return lines + interp_instance(netlist_text)


def deck(env, band, steps, name, netlist_text, max_step=SWEEP_STEPS[0], nodeset=None):
    points, stop = staircase(steps, DWELL)
    pwl = " ".join(f"{t:.4g} {v:.4f}" for t, v in points)
    lines = core_lines(env, band, 1 / F_CLOCK, ["* control staircase", f"Vctrl vctrl 0 pwl({pwl})"],
                       netlist_text)
    lines += [
        *(f".nodeset v({node})={value:.6g}" for node, value in sorted((nodeset or {}).items())),
        SOLVER,
        ".control",
        f"tran {max_step * 1e12:g}p {stop:.4g} 0 {max_step * 1e12:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(xcore.p0) v(xcore.n0) v(xcore.p8) v(xcore.n8) v(vreg) v(vctrl)",
        "echo RUN_COMPLETE",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slow_plan(targets, predicted, margin=HELD_MARGIN):
    """Clock edges, VCTRL steps and measuring windows of a run of slow steps, each on its own period.

    VCTRL steps just ahead of a clock edge. The clock keeps the period of the step until LIVE_SETTLE has
    passed, then one rising and one falling edge are measured, and the step lasts until they have arrived
    with margin on the predicted delay.
    """
    if not targets or len(targets) != len(predicted):
        raise ValueError(f"{len(targets)} slow steps, {len(predicted)} predicted delays")
    if any(delay <= 0 for delay in predicted):
        raise ValueError("a predicted delay is at or below zero")
    lead = round(HELD_LEAD * 1e12)
    settle = round(LIVE_SETTLE * 1e12)
    edges, begins, windows, periods = [], [], [], []
    edge = round(CLOCK_DELAY * 1e12)
    begin = 0
    for delay in predicted:
        half = math.ceil(max(1 / F_CLOCK, PERIOD_MARGIN * delay) / 2 * 1e12)
        begins.append(begin)
        periods.append(2 * half * 1e-12)

        # Settle, then measure two edges
        while edge < begin + settle:
            edges.append(edge)
            edge += half
        first = edge
        edges += [edge, edge + half]
        edge += 2 * half

        # Run on until the second measured edge has arrived with margin
        needed = first + half + margin * delay * 1e12 + HELD_TAIL * 1e12
        while edge - lead < needed:
            edges.append(edge)
            edge += half
        begin = edge - lead
        windows.append(((first - 10) * 1e-12, begin * 1e-12))
    return {"vctrl": list(targets), "begins": begins, "edges": edges, "windows": windows, "periods": periods,
            "stop": windows[-1][1], "predicted": list(predicted)}


def clock_pwl(edges, vdd):
    """Clock that starts low and changes level at each edge, ramping over EDGE."""
    ramp = round(EDGE * 1e12)
    points, level = ["0p 0"], 0.0
    for edge in edges:
        following = vdd - level
        points += [f"{edge}p {level:g}", f"{edge + ramp}p {following:g}"]
        level = following
    return " ".join(points)


def slow_deck(env, band, plan, name, netlist_text, max_step, nodeset=None):
    """One transient of slow steps with VCTRL held on a staircase and the follower driving VREG."""
    vdd = float(env["SIGNOFF_VDD"])
    points = [f"0p {plan['vctrl'][0]:.4f}"]
    for begin, previous, value in zip(plan["begins"][1:], plan["vctrl"], plan["vctrl"][1:]):
        points += [f"{begin}p {previous:.4f}", f"{begin + 20}p {value:.4f}"]
    control = ["* control staircase", f"Vctrl vctrl 0 pwl({' '.join(points)})"]
    lines = core_lines(env, band, 1 / F_CLOCK, control, netlist_text)
    lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted((nodeset or {}).items())]

    # Clock each step at its own period
    lines = [f"Vck cksrc 0 pwl({clock_pwl(plan['edges'], vdd)})" if line.startswith("Vck ") else line
             for line in lines]
    step = f"{max_step * 1e12:g}p"
    lines += [
        SOLVER,
        ".control",
        f"tran {step} {plan['stop'] * 1e12:.0f}p 0 {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(xcore.p0) v(xcore.n0) v(xcore.p8) v(xcore.n8) v(vreg)",
        "echo RUN_COMPLETE",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ladder_thresholds(env):
    """VREFSR and VREFLO of pt_ladder at the corner."""
    corner = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "vdd": float(env["SIGNOFF_VDD"])}
    levels = lockpoint.thresholds(corner, env["SIGNOFF_DIR"])
    return levels["vrefsr"], levels["vreflo"]


def run_stepped(env, base, make_deck, max_steps, minutes):
    """Run a deck at the first of max_steps, and again at the next finer step after "timestep too small".

    Returns the name of the run that finished and its log.
    """
    for k, max_step in enumerate(max_steps):
        name = base if k == 0 else f"{base}_{max_step * 1e12:.0f}ps"
        try:
            log = spice.run(make_deck(name, max_step), env["SIGNOFF_DIR"], name, minutes=minutes * 2 ** k)
            return name, log
        except spice.SimulationError as failure:
            # Runs have stopped with "timestep too small" where the same deck ran through at a finer step
            if "timestep too small" not in str(failure).lower() or k == len(max_steps) - 1:
                raise
            print(f"{name}: the run stopped early at a {max_step * 1e12:.0f} ps step, so it runs again at "
                  f"{max_steps[k + 1] * 1e12:.0f} ps", flush=True)


def run_from(env, base, make_deck, max_steps, minutes, nodeset=None):
    """run_stepped with the deck's operating point started from nodeset, and again without it when none is found."""
    try:
        return run_stepped(env, base, lambda name, step: make_deck(name, step, nodeset), max_steps, minutes)
    except spice.SimulationError as failure:
        if not nodeset or not NO_OPERATING_POINT.search(str(failure)):
            raise
        print(f"{base}: no operating point from the earlier run's node voltages, so it runs again without them",
              flush=True)
        return run_stepped(env, base, lambda name, step: make_deck(name, step, None), max_steps, minutes)


def sweep_steps(band, rows):
    """Maximum steps of a band's sweep on the 2.4 GHz clock, the finer ones for a run that stops early."""
    if band >= 2 or (band == 1 and running(rows[0]) and running(rows[0])[0][2] >= LONG_BAND0):
        return LONG_SWEEP_STEPS
    return SWEEP_STEPS


def run_band(env, band, steps, netlist_text, max_steps, nodeset=None):
    """Rows of the band's sweep on the 2.4 GHz clock, and the initial transient solution of its run."""
    name, log = run_from(env, f"band{band}",
                         lambda name, step, start: deck(env, band, steps, name, netlist_text, step, start),
                         max_steps, 15, nodeset)
    path = os.path.join(env["SIGNOFF_DIR"], f"{name}.txt")
    wave = spice.read_wrdata(path)

    # Keep no waveform once it is measured
    os.remove(path)
    rows = line_tuning.step_delays(wave, steps, DWELL, START, SETTLE)
    delays = [row[2] for row in rows if row[2] is not None]
    if delays:
        print(f"{name}: {len(delays)} of {len(rows)} steps measured at {F_CLOCK / 1e9:.1f} GHz, "
              f"D {min(delays) * 1e12:.0f} to {max(delays) * 1e12:.0f} ps", flush=True)
    else:
        print(f"{name}: no step measured at {F_CLOCK / 1e9:.1f} GHz", flush=True)

    # Say where the line squeezed its pulses
    good = len(running(rows))
    if good < len(rows) and rows[good][4] is not None:
        print(f"{name}: at {rows[good][0]:.4f} V the P8 edges were spaced {rows[good][4]:.2f} times their launch "
              f"spacing, so the band is taken on slower clocks from there down", flush=True)
    return rows, line_tuning.initial_solution(log)


def run_slow(env, band, plan, netlist_text, nodeset=None, base=None):
    """Delay and VREG at every slow step, None from the first step where no launched edge arrived, and the
    initial transient solution of the run."""
    name, log = run_from(env, base or f"band{band}_slow",
                         lambda name, step, start: slow_deck(env, band, plan, name, netlist_text, step, start),
                         HELD_STEPS, 20, nodeset)
    path = os.path.join(env["SIGNOFF_DIR"], f"{name}.txt")
    wave = spice.read_wrdata(path)
    os.remove(path)
    delays = line_tuning.window_delays(wave, plan["windows"])
    levels = line_tuning.window_levels(wave, plan["windows"])
    for vctrl, level, predicted, delay, period in zip(plan["vctrl"], levels, plan["predicted"], delays,
                                                      plan["periods"]):
        shown = "no edge arrived" if delay is None else f"D {delay * 1e12:.1f} ps"
        print(f"{name}: VCTRL {vctrl:.4f} V, VREG {level:.4f} V, {shown} (predicted {predicted * 1e12:.0f} ps) "
              f"on a {1e-9 / period:.3f} GHz clock", flush=True)
    return delays, levels, line_tuning.initial_solution(log)


def cut_short(delays, predicted):
    """Whether a slow step may have ended before its measured edges arrived."""
    if len(delays) != len(predicted):
        raise ValueError(f"{len(delays)} delays, {len(predicted)} predicted delays")
    return any(delay is None or delay > HELD_MARGIN * guess for delay, guess in zip(delays, predicted))


def first_at_or_below(grid, level):
    """Index of the first grid step at or below level, or the last step."""
    for k, v in enumerate(grid):
        if v <= level + 1e-9:
            return k
    return len(grid) - 1


def levels_to(grid, low):
    """Grid steps down to low, ending on low itself, without a step closer than SKIP above it."""
    return [v for v in grid if v > low + SKIP] + [round(low, 4)]


def running(rows):
    """Steps on the 2.4 GHz clock that passed a settled edge pair, down to the first that did not."""
    kept = []
    for row in rows:
        if row[2] is None or not row[3]:
            break
        kept.append(row)
    return kept


def crossing(band, rows, slow, fit, level):
    """VCTRL at which the band's VREG reaches level, and where it was read.

    Slow steps come first, because their clocks are near the lock points there. Otherwise the running
    steps on the 2.4 GHz clock serve, and the follower fit of those steps where neither reaches level.
    """
    try:
        slow = [(float(row[0]), float(row[1])) for row in slow]
    except (TypeError, ValueError, IndexError) as garbled:
        raise ValueError("a slow step is not a (VCTRL, VREG, ...) row") from garbled
    if len(slow) >= 2 and min(row[1] for row in slow) <= level <= max(row[1] for row in slow):
        return line_tuning.window_low(slow, level), "measured on the slow clocks"

    # Extend the two lowest slow steps a short way, as VREFLO lies about 30 mV of VREG below VREG_LO
    if len(slow) >= 2 and 0 < min(row[1] for row in slow) - level <= EXTEND_LIMIT:
        (v0, g0), (v1, g1) = sorted(slow)[:2]
        if g1 > g0:
            return v0 - (g0 - level) * (v1 - v0) / (g1 - g0), "extrapolated on the slow clocks"
    good = running(rows)
    if len(good) >= 2 and min(row[1] for row in good) <= level:
        return line_tuning.window_low(good, level), f"measured at {F_CLOCK / 1e9:.1f} GHz"
    return line_tuning.follower_vctrl(fit, band, level), f"fitted at {F_CLOCK / 1e9:.1f} GHz"


def cut_sweep(band, levels, rows):
    """Levels of a band on the 2.4 GHz clock, cut where its line is predicted to stop.

    The line stops near the longest delay that a lower band passed before it stopped, or STOP_PERIODS of the
    clock period where none stopped. The band's delay is predicted from the band below, times no less than
    RATIO_SHARE of the ratio of the two bands below it.
    """
    if band == 0:
        return levels
    stops = [running(rows[lower])[-1][2] for lower in range(band) if len(running(rows[lower])) < len(rows[lower])]
    longest = max(stops) if stops else STOP_PERIODS / F_CLOCK
    ratio = 1.0
    if band >= 2:
        ratio = RATIO_SHARE * running(rows[band - 1])[0][2] / running(rows[band - 2])[0][2]
    below = [(row[0], row[2]) for row in running(rows[band - 1])]
    kept = 1
    while kept < len(levels):
        if len(below) >= 2:
            delay = line_tuning.log_delay_at(below, levels[kept])
        elif levels[kept] == below[0][0]:
            delay = below[0][1]
        else:
            break
        if ratio * delay > longest:
            break
        kept += 1
    return levels[:kept]


def known_delays(band, tables):
    """(VCTRL, delay) points to predict a band from: its own, and below them the band below scaled to its lowest."""
    own = [(vctrl, delay) for vctrl, _, delay, _ in tables[band]]
    if band == 0:
        return own
    below = [(vctrl, delay) for vctrl, _, delay, _ in tables[band - 1]]
    vctrl, delay = min(own)
    ratio = delay / line_tuning.log_delay_at(below, vctrl)
    lower = [(v, d * ratio) for v, d in below if v < vctrl - 1e-4]
    if len(own) + len(lower) < 2:
        lower = [(v, d * ratio) for v, d in below if abs(v - vctrl) > 1e-4]
    return own + lower


def predict(targets, known):
    """Predicted delay at each target VCTRL, log-linear along the end segments beyond the known points."""
    return [line_tuning.log_delay_at(known, vctrl) for vctrl in targets]


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    vh = round(vdd - VH_MARGIN, 4)
    netlist_text = open(env["SIGNOFF_NETLIST"]).read()
    if ".subckt pt_ladder " not in netlist_text.lower():
        raise ValueError("the netlist holds no pt_ladder, so the search thresholds cannot be read")
    print(f"tuning: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, VH {vh:.3f} V", flush=True)
    count = int(round(SPAN / STEP)) + 1
    grid = [round(vh - k * STEP, 4) for k in range(count)]

    # Read the search thresholds
    vrefsr, vreflo = (round(level, 4) for level in ladder_thresholds(env))
    print(f"tuning: pt_ladder gives VREFSR {vrefsr:.4f} V (VDD - {vdd - vrefsr:.4f} V) "
          f"and VREFLO {vreflo:.4f} V", flush=True)

    # Sweep bands 0 to 2 on the 2.4 GHz clock down to the search threshold. Runs that start at the same VCTRL
    # have operating points that differ only in the band switches, so each starts its operating point from the
    # first such run. Without it the band sweeps at tt each took about 660 Newton iterations of gmin stepping,
    # and with it 4, to the same node voltages within 30 nV.
    rows, solutions = {}, {}
    top = BANDS[-1]
    for band in BANDS[:-1]:
        rows[band], solution = run_band(env, band, cut_sweep(band, levels_to(grid, vrefsr), rows), netlist_text,
                                        sweep_steps(band, rows), solutions.get(vh))
        solutions.setdefault(vh, solution)
        if not running(rows[band]):
            raise ValueError(f"band {band} passes no settled edge pair at VH on the {F_CLOCK / 1e9:.1f} GHz clock")

    # Sweep band 3 down past its VREG_LO point, with its follower offset guessed from bands 1 and 2
    fit = line_tuning.fit_follower([(band, row[0], row[1]) for band in rows for row in running(rows[band])])
    fit["offsets"][top] = 2 * fit["offsets"][top - 1] - fit["offsets"][top - 2]
    low = line_tuning.follower_vctrl(fit, top, VREG_LO)
    levels = grid[:first_at_or_below(grid, low - VL_MARGIN) + 1]
    rows[top], _ = run_band(env, top, cut_sweep(top, levels, rows), netlist_text, sweep_steps(top, rows),
                            solutions.get(vh))
    if not running(rows[top]):
        raise ValueError(f"band {top} passes no settled edge pair at VH on the {F_CLOCK / 1e9:.1f} GHz clock")

    # Fit the follower on every running step
    points = [(band, row[0], row[1]) for band in BANDS for row in running(rows[band])]
    fit = line_tuning.fit_follower(points)
    print("tuning: follower V_GS = " + ", ".join(f"{fit['offsets'][band]:.4f}" for band in BANDS)
          + f" (bands 0 to 3) + {fit['slope']:.4f} ln(VREG) on the {F_CLOCK / 1e9:.1f} GHz clock, "
          f"within {fit['residual'] * 1e3:.1f} mV of {len(points)} steps", flush=True)

    # Run on slower clocks every level that the 2.4 GHz clock cannot run, band by band from band 0
    tables, slow = {}, {}
    low_plan = line_tuning.follower_vctrl(fit, top, VREG_LO) - VL_LIVE_MARGIN
    raillo_plan = line_tuning.follower_vctrl(fit, top, vreflo) - VL_LIVE_MARGIN
    for band in BANDS:
        good = running(rows[band])
        tables[band] = [(row[0], row[1], row[2], F_CLOCK) for row in good]
        if band < top:
            targets = [v for v in levels_to(grid, vrefsr) if v < good[-1][0] - 1e-9]
            predicted = predict(targets, known_delays(band, tables))
        else:
            # Go below the planned VL only as far as the longest delay of band 2's accepted window
            longest = float(np.interp(vrefsr, *zip(*sorted((row[0], row[2]) for row in tables[top - 1]))))
            targets = [v for v in levels_to(grid, low_plan) if v < good[-1][0] - 1e-9]
            predicted = predict(targets, known_delays(band, tables))
            below = [v for v in levels_to(grid, raillo_plan) if v < min(low_plan, good[-1][0]) - 1e-9]
            while below and (predicted[-1] if predicted else good[-1][2]) < longest:
                targets.append(below.pop(0))
                predicted = predict(targets, known_delays(band, tables))
        if not targets:
            continue
        plan = slow_plan(targets, predicted)
        first = round(targets[0], 4)
        delays, levels, solution = run_slow(env, band, plan, netlist_text, solutions.get(first))
        solutions.setdefault(first, solution)

        # Run the band again with more time after each step where a delay ran long on its prediction
        if cut_short(delays, predicted):
            print(f"band{band}_slow: a step ran past {HELD_MARGIN:g} times its predicted delay or passed no edge, "
                  f"so the band runs again with {RETRY_MARGIN:g} times", flush=True)
            plan = slow_plan(targets, predicted, RETRY_MARGIN)
            delays, levels, _ = run_slow(env, band, plan, netlist_text, solutions.get(first),
                                         f"band{band}_slow_long")
        for vctrl, level, delay, period in zip(targets, levels, delays, plan["periods"]):
            if delay is None:
                break
            tables[band].append((vctrl, level, delay, 1 / period))
        slow[band] = (plan, [row for row in tables[band] if row[3] < F_CLOCK])

    # Set the window on band 3, the only band accepted down to it, and the accepted windows
    top_slow = [row for row in tables[top] if row[3] < F_CLOCK]
    vl, vl_source = crossing(top, rows[top], top_slow, fit, VREG_LO)
    vl = round(vl, 4)
    raillo, raillo_source = crossing(top, rows[top], top_slow, fit, vreflo)
    print(f"tuning: window {vl:.4f} to {vh:.3f} V, band {top} reaches VREG_LO at {vl:.4f} V ({vl_source}) "
          f"and VREFLO at {raillo:.4f} V ({raillo_source})", flush=True)
    accepted = {band: (vrefsr, vh) for band in BANDS[:-1]}
    accepted[top] = (raillo, vh)

    # Print the curves for the loop presets and the plots
    curves = {}
    for band in BANDS:
        for v, level, delay, clock in tables[band]:
            print(f"curve band={band} vctrl={v:.4f} vreg={level:.4f} d_ps={delay * 1e12:.1f} "
                  f"clock_ghz={clock / 1e9:.3f}")
        table = sorted(tables[band])
        if len(table) < 2:
            raise ValueError(f"band {band} gave {len(table)} delays, too few for a curve")
        curves[band] = ([row[0] for row in table], [row[2] for row in table])

    # A band whose curve ends above its accepted low end is judged on its measured part
    stopped = set()
    for band in BANDS:
        if curves[band][0][0] > accepted[band][0] + 1e-9:
            stopped.add(band)
            print(f"tuning: band {band} is measured down to {curves[band][0][0]:.4f} V, above the low end of "
                  f"its accepted window at {accepted[band][0]:.4f} V", flush=True)

    # Judge the overlap over the accepted windows
    least, overlaps = line_tuning.window_overlaps(curves, accepted, vh - vl, stopped)
    for band in BANDS[:-1]:
        print(f"overlap band={band} with={band + 1} pct={overlaps[band]:.1f}")

    # Take the range over the window VL to VH
    short = {band for band in BANDS if curves[band][0][0] > vl + 1e-9}
    summary = measure.band_summary(curves, vl, vh, short)
    band0_vh = float(np.interp(vh, *curves[0]))
    top_vl = float(np.interp(max(vl, curves[top][0][0]), *curves[top]))
    vreg_vh = running(rows[0])[0][1]

    # Report the slope at the lock points
    for f_lock in (2.4e9, 3.2e9):
        for band, vlock, s, kdl_lock in line_tuning.lock_points(curves, f_lock):
            print(f"lock f_ghz={f_lock / 1e9:.1f} band={band} vctrl={vlock:.4f} "
                  f"s_per_v={s:.2f} kdl_ns_per_v={kdl_lock * 1e9:.2f}")

    # Print the figures
    kdl = line_tuning.kdl_max(curves, vl, vh)
    print(f"fmin_ghz = {summary['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {summary['fmax_ghz']:.4f}")
    print(f"overlap_pct = {least:.2f}")
    print(f"vl_v = {vl:.4f}")
    print(f"vh_v = {vh:.4f}")
    print(f"vreg_lo_v = {VREG_LO:.4f}")
    print(f"vgs_follower_v = {vh - vreg_vh:.4f}")
    print(f"stage_band0_vh_ps = {band0_vh / 8 * 1e12:.2f}")
    if top in short:
        print(f"tuning: band {top} stops above VL, {top_vl / 8 * 1e12:.1f} ps a stage at its last point")
    else:
        print(f"stage_band3_vl_ps = {top_vl / 8 * 1e12:.2f}")
    print(f"kdl_max_ns_per_v = {kdl * 1e9:.3f}")

    # Say how the figures were taken
    print(f"note: overlap_pct is judged over the windows that the band search accepts, VREFSR to VH in bands 0 "
          f"to 2 ({vrefsr:.4f} to {vh:.3f} V) and the RAILLO point to VH in band 3 ({raillo:.4f} to {vh:.3f} V, "
          f"{raillo_source}), as a share of VH - VL ({vh - vl:.4f} V)")
    if short - {top}:
        print(f"note: bands {', '.join(map(str, sorted(short - {top})))} are measured down to VREFSR, so fmin, "
              "fmax and kdl_max take their curves from there up")
    print(f"note: vl_v is the VCTRL at which band {top} reaches VREG_LO ({vl_source}), and its VREFLO point "
          f"is {raillo_source}")
    for band, (plan, measured) in slow.items():
        if not measured:
            continue
        first, last = measured[0][0], measured[-1][0]
        span = f"at {first:.4f} V" if len(measured) == 1 else f"from {first:.4f} V down to {last:.4f} V"
        clocks = ", ".join(f"{row[3] / 1e9:.3f}" for row in measured)
        good = len(running(rows[band]))
        reason = (f"its line passes no settled edge pair on the {F_CLOCK / 1e9:.1f} GHz clock there"
                  if good < len(rows[band]) else "its 2.4 GHz sweep ended above it")
        if good < len(rows[band]) and rows[band][good][4] is not None:
            reason = f"its line squeezes the pulses of the {F_CLOCK / 1e9:.1f} GHz clock there"
        print(f"note: band {band} {span} was measured with VCTRL held and the follower live, each step on a clock "
              f"of its own predicted delay ({clocks} GHz), because {reason}")
    if top in stopped and curves[top][1][0] >= longest:
        print(f"note: band {top} is measured down to {curves[top][0][0]:.4f} V, where its delay already passes "
              f"the longest of band {top - 1}'s accepted window ({longest * 1e12:.0f} ps), so its overlap is whole")
    print(f"note: cpu_s {cpu_seconds():.0f}, ngspice and Python of the whole corner")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"tuning: failed, {failure}", file=sys.stderr)
        sys.exit(1)
