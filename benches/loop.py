#!/usr/bin/env python3
"""Closed loop on transistors"""

import math
import re
import resource
import sys
import time
from pathlib import Path

# Put the root ahead of benches/, whose model bench would shadow the model package
ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "python"), str(ROOT / "benches")]

import numpy as np  # noqa: E402

from parade_tap import blocks, branch, measure, spice  # noqa: E402
import tuning  # noqa: E402
from model.figures import agreement_pct, model_bandwidth, peak_bandwidth, step_response  # noqa: E402
from model.loop import BandLine, follower_shift  # noqa: E402
from model.search import CalibrationError, accepted_band, control_table  # noqa: E402

SETTLE_WINDOW = 20

# The settled curves put the line within about 2 % of the loop run, and a line preset long is first pumped
# the wrong way
PRESET_SHORT = 0.08
STEP_SHARE = 1 / 16
EDGE = 20e-12
SOURCE_OHMS = 100
ENABLE_CYCLE = 3
MAX_STEP_CYCLE = 80
SETTLE_RESIDUAL = 0.25e-12
SETTLE_MARGIN = 1.3

# The response is fitted down to 5 % of its peak, which comes two to four periods after the step. The run after
# the step is sized on 0.9 of the model's bandwidth, which the transistor loop exceeded by 1.1 to 1.3 times.
FLOOR_SHARE = 0.05
PEAK_PERIODS = 4
AFTER_MARGIN = 0.9
MIN_AFTER = 8
MAX_AFTER = 32

# Both branches carry the shared run before the step, so they agree there to the last digit
DIFFERENCE_LIMIT = 1e-15

# A 2 ps cap moved no figure by more than 0.05 ps or 0.4 % against 1 ps at tt, for about half the CPU
MAX_STEP = 2e-12

# Newton stops at reltol 1e-2, vntol 0.1 mV and abstol 1 nA: 12 % fewer iterations than the defaults, and at the
# eight points the static and spacing errors moved by at most 0.024 ps and the bandwidth by at most 1.4 %
# (doc/attempts/bench_cpu.md, "Cuts after the project's CI at 224 core-minutes")
SOLVER = ".options method=trap reltol=1e-2 vntol=1e-4 abstol=1e-9 klu"
FIT_MINUTES = 15


def environment():
    return blocks.signoff_environment("loop", frequency=True)


def enable_time(period):
    """PDEN rises half a period ahead of the input edge of ENABLE_CYCLE, whose REF edge is the first the PFD sees."""
    return (ENABLE_CYCLE - 0.5) * period + period / 4


def window(params, band):
    """VCTRL window of a band on its fitted curve, from VREG at VREG_LO up to VH."""
    curve = params.bands[band]
    high = params.vdd - tuning.VH_MARGIN
    if tuning.VREG_LO <= curve.vreg[0]:
        return float(curve.vctrl[0]), high
    return float(np.interp(tuning.VREG_LO, curve.vreg, curve.vctrl)), high


def preset_vctrl(params, band, period, vctrl_lock):
    """VCTRL at which the fitted line is PRESET_SHORT of a period short, so that the loop must lengthen it."""
    line = BandLine(params.bands[band], params.tuning_clock_hz, params.vdd, follower_shift(params, 1 / period))
    target = period * (1 - PRESET_SHORT)
    low, high = vctrl_lock, params.vdd - tuning.VH_MARGIN
    if not line.delay_at(line.vreg_at(high), period) < target:
        # Start where PRESET holds VCTRL, as the IP does, when the band's delay above its lock point spans less than the share
        level = params.preset_vctrl_v
        short = 1 - line.delay_at(line.vreg_at(level), period) / period
        if not (vctrl_lock < level <= high and short > 0):
            raise SystemExit(f"loop: band {band} cannot start {PRESET_SHORT:.0%} short of the period below VH, "
                             f"and the line is not short of the period at the preset level {level:.4f} V")
        print(f"loop: band {band} cannot start {PRESET_SHORT:.0%} short of the period below VH, so it starts at the "
              f"preset level {level:.4f} V, {short:.1%} short", flush=True)
        return level

    # Bisect on the delay, which falls as VCTRL rises
    for _ in range(50):
        middle = (low + high) / 2
        if line.delay_at(line.vreg_at(middle), period) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def step_cycle(bandwidth, fin):
    """Cycle of the phase step: PDEN, the settling from the preset at the model's bandwidth, then the lock window.

    The settling is counted to first order from PRESET_SHORT of a period down to SETTLE_RESIDUAL, with a margin
    for the model's error, because the window must see the CLKDIV ripple alone.
    """
    decay = 2 * math.pi * bandwidth / fin
    settling = math.ceil(SETTLE_MARGIN * math.log(PRESET_SHORT / fin / SETTLE_RESIDUAL) / decay)
    return min(ENABLE_CYCLE + settling + SETTLE_WINDOW, MAX_STEP_CYCLE)


def after_cycles(bandwidth, fin):
    """Periods after the phase step, enough for the response to fall from its peak to FLOOR_SHARE of it."""
    decay = 2 * math.pi * AFTER_MARGIN * bandwidth / fin
    return int(np.clip(PEAK_PERIODS + math.ceil(math.log(1 / FLOOR_SHARE) / decay), MIN_AFTER, MAX_AFTER))


def bias_point(env, band, icp, vctrl0):
    """Operating point of bias and pump at the preset, so the loop starts with the pump's replica loop settled."""
    return blocks.pump_point(env["header"], env["netlist"], env["folder"], icp, vctrl0)


def clock_points(period, cycles, step_cycle, step, vdd, first=0):
    """Corners of the input clock with real edges and a phase step at one cycle, from the start of cycle first on."""
    points = [(first * period, 0.0)]
    for cycle in range(first, cycles):
        shift = step if cycle >= step_cycle else 0.0
        rise = cycle * period + shift + period / 4
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def clock_source(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def codes(band, icp, vdd):
    """Static logic outputs during the run: band, pump trim and lane code 0."""
    levels = {"B0": band & 1, "B1": band >> 1 & 1, "ICP0": icp & 1, "ICP1": icp >> 1 & 1, "PRESET": 0}
    levels |= {f"EVEN{k}": int(k == 0) for k in range(4)}
    levels |= {f"ODD{k}": int(k == 0) for k in range(4)}
    levels |= {f"WEIGHT{k}": 0 for k in range(16)}
    return "\n".join(f"V{name.lower()} {name.lower()} 0 {vdd * level:g}" for name, level in levels.items())


def saved_vectors():
    taps = [f"v(xdut.xcore.{side}{k})" for k in range(9) for side in "pn"]
    lines = [f"v({side}h{k})" for k in range(8) for side in "pn"]
    flags = [f"v({name})" for name in ("hl0", "hl1", "hl2", "railhi", "railsr", "raillo")]
    inner = [f"v(xdut.{name})" for name in ("vctrl", "vreg", "ref", "fb", "xcore.ck0")]
    return taps + lines + flags + inner


def deck(env, band, icp, vctrl0, period, cycles, step_cycle, start):
    ph = " ".join(f"ph{k}" for k in range(8))
    nh = " ".join(f"nh{k}" for k in range(8))
    lane = " ".join([*(f"even{k}" for k in range(4)), *(f"odd{k}" for k in range(4)), *(f"weight{k}" for k in range(16))])
    vectors = " ".join(saved_vectors())
    enable = enable_time(period)
    return f"""* parade-tap closed loop
.include "{env['header']}"
.include "{env['netlist']}"
.include "{ROOT / 'spice/pt_line.sp'}"
.include "{ROOT / 'spice/pt_core.sp'}"
.include "{ROOT / 'spice/pt_dll.sp'}"

* supply
Vdd vdd 0 {{vdd}}

* input clock through its source impedance, without the phase step until SEL is raised
Vheld held 0 PWL({clock_source(clock_points(period, cycles, step_cycle, 0.0, env['vdd']))})
Vstepped stepped 0 PWL({clock_source(clock_points(period, cycles, step_cycle, STEP_SHARE * period, env['vdd']))})
Vsel sel 0 0
Bsrc src 0 V = V(held) + V(sel) * (V(stepped) - V(held))
Rsrc src ckin {SOURCE_OHMS}

* logic outputs held at their codes
{codes(band, icp, env['vdd'])}
Vpden pden 0 PWL(0 0 {enable:.4e} 0 {enable + EDGE:.4e} {env['vdd']:g})

Xdut ckin {ph} {nh} ckout clkdiv ckloss b0 b1 icp0 icp1 preset pden {lane}
+ hl0 hl1 hl2 railhi railsr raillo alive mon vdd 0 pt_dll

* Initial voltages across capacitors to VDD count from the VDD node, so it is set too
.ic v(vdd)={env['vdd']:g} v(xdut.vctrl)={vctrl0:.5f}
.ic v(xdut.vctrlhi)={vctrl0:.5f} v(xdut.vctrlsr)={vctrl0:.5f}
{wrap_ic(start)}

* Keep only what the figures read, to hold the run's memory down
.save {vectors}
{SOLVER}
.tran {MAX_STEP:.0e} {cycles * period:.4e} 0 {MAX_STEP:.0e} uic
.end
"""


def branches():
    """The run without the phase step, which goes on as it is, and the run that takes its clock from then on.

    Both clocks run in the deck from the start, so that both set their breakpoints in both runs. Altering the PWL
    in place would not do, because a PWL source sets its next breakpoint only on reaching a corner, and alter leaves
    a source flat after a vector of more than about 60 corners.
    """
    return [branch.Branch("loop_nostep", [], "loop_nostep.dat"),
            branch.Branch("loop", ["alter @vsel[dc] = 1"], "loop.dat")]


def wrap_ic(start):
    """Initial conditions of the bias and pump nodes, a few to a line."""
    items = [f"v({node})={volts:.5f}" for node, volts in start.items()]
    return "\n".join(".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def line_errors(data, period, start):
    """P8 edges from start on, and D - T of each against the P0 edge it meets."""
    t = data["time"]
    p0 = measure.diff_crossings(t, data["v(xdut.xcore.p0)"], data["v(xdut.xcore.n0)"])
    p8 = measure.diff_crossings(t, data["v(xdut.xcore.p8)"], data["v(xdut.xcore.n8)"])
    p8 = measure.edges_between(p8, start, p0[-1] + period / 2)
    return p8, measure.delay_errors(p0, p8, period)


def cycle_errors(data, fin, cycles):
    """D - T per input cycle, from the P8 edge that meets the P0 edge of that cycle, NaN where none does.

    P0 follows its input edge by less than a period, so each P0 edge belongs to the last input edge before it.
    """
    period = 1 / fin
    p8, errors = line_errors(data, period, enable_time(period))
    index = np.floor((p8 - errors - period / 4) / period).astype(int)
    inside = (index >= 0) & (index < cycles)
    if np.unique(index[inside]).size != np.count_nonzero(inside):
        raise ValueError("two P8 edges meet P0 edges of the same input cycle")
    table = np.full(cycles, math.nan)
    table[index[inside]] = errors[inside]
    return table


def subtracted_response(p8, errors, reference, period, step_time, enable_at):
    """D - T of each period after the step less the same period of the run without it, and their largest
    difference before the step, which must be nil for the two runs to be the same run."""
    base_p8, base_errors = line_errors(reference, period, enable_at)
    periods = np.round((p8 - p8[0]) / period).astype(int)
    base_periods = np.round((base_p8 - p8[0]) / period).astype(int)
    base = dict(zip(base_periods, base_errors))
    before = [(error, base[k]) for k, edge, error in zip(periods, p8, errors) if edge < step_time and k in base]
    if len(before) < SETTLE_WINDOW:
        raise ValueError(f"only {len(before)} periods before the step in both runs")
    difference = max(abs(error - other) for error, other in before)
    if difference > DIFFERENCE_LIMIT:
        raise ValueError(f"the run without the step differs by {difference * 1e12:.3f} ps before the step")
    after = [(k, error) for k, edge, error in zip(periods, p8, errors) if edge > step_time + period]
    missing = [k for k, _ in after if k not in base]
    if missing or not after:
        raise ValueError(f"the run without the step has no P8 edge in {len(missing)} of {len(after)} periods after it")
    return np.array([error - base[k] for k, error in after]), difference


def evaluate(data, vdd, fin, step_cycle, window, enable_at=None, reference=None):
    """Figures of a loop run from its waveforms. A figure that cannot be measured is left out with its reason.

    reference holds the waveforms of the same run without the phase step, whose D - T is subtracted period by
    period from the response, so that the last of the acquisition and the CLKDIV pattern cancel.
    """
    period = 1 / fin
    enable_at = enable_time(period) if enable_at is None else enable_at
    figures, notes = {}, []
    t = data["time"]
    p8, errors = line_errors(data, period, enable_at)
    step_time = step_cycle * period + period / 4
    before_step = errors[p8 < step_time]
    after_step = errors[p8 > step_time + period]

    # Lock before the step
    settled = measure.settled(before_step, SETTLE_WINDOW)
    static = measure.static_error(before_step, SETTLE_WINDOW)
    check = p8[p8 < step_time][-1] + period / 2
    hl = [measure.logic_level(t, data[f"v(hl{k})"], check, vdd) for k in range(3)]
    rails = [measure.logic_level(t, data[name], check, vdd) for name in ("v(railhi)", "v(raillo)")]
    vctrl = float(np.interp(check, t, data["v(xdut.vctrl)"]))
    inside = window[0] <= vctrl <= window[1]
    figures["locked"] = int(settled and hl == [0, 0, 1] and rails == [0, 0] and inside)
    figures["phase_error_ps"] = abs(static) * 1e12
    notes.append(f"HL {''.join(map(str, hl))}, RAILHI {rails[0]}, RAILLO {rails[1]}, VCTRL {vctrl:.4f} V, "
                 f"D - T over the last {SETTLE_WINDOW} periods {np.min(before_step[-SETTLE_WINDOW:]) * 1e12:+.2f} "
                 f"to {np.max(before_step[-SETTLE_WINDOW:]) * 1e12:+.2f} ps")
    for tap, level in zip((2, 4, 6), hl):
        figures[f"hl_p{tap}"] = level
    figures["vctrl_lock_v"] = vctrl

    # RAILSR no longer counts once the band is accepted, so it is only reported
    try:
        notes.append(f"RAILSR {measure.logic_level(t, data['v(railsr)'], check, vdd)} at the lock check")
    except (KeyError, ValueError) as missing:
        notes.append(f"RAILSR not read: {missing}")

    # Sampler clock delay from P0, the part of t_r ahead of the sampler decision
    try:
        p0 = measure.diff_crossings(t, data["v(xdut.xcore.p0)"], data["v(xdut.xcore.n0)"])
        locked_p0 = p0[(p0 > step_time - SETTLE_WINDOW * period) & (p0 < step_time - period)]
        clock_falls = measure.crossings(t, data["v(xdut.xcore.ck0)"], vdd / 2, "fall")
        figures["clock_delay_ps"] = float(np.mean(measure.following_delays(locked_p0, clock_falls, period / 2))) * 1e12
    except (KeyError, ValueError) as missing:
        notes.append(f"sampler clock delay not measured: {missing}")

    # Spacing of the tap lines in the last locked cycle
    try:
        lines = [measure.diff_crossings(t, data[f"v(ph{k})"], data[f"v(nh{k})"]) for k in range(8)]
        first = lines[0][lines[0] < step_time - 2 * period][-1]
        edges = [first] + [line[line > first][0] for line in lines[1:]] + [lines[0][lines[0] > first][0]]
        spacing = measure.spacing_errors(edges, period)
        figures["spacing_error_ps"] = float(np.max(np.abs(spacing))) * 1e12
        notes.append(f"spacing errors {' '.join(f'{e * 1e12:+.2f}' for e in spacing)} ps, P0 to P1 first")
    except (IndexError, ValueError) as missing:
        notes.append(f"spacing not measured: {missing}")

    # Bandwidth from the response to the phase step, less the same run without the step
    try:
        if reference is None:
            raise ValueError("no run without the step")
        response, difference = subtracted_response(p8, errors, reference, period, step_time, enable_at)
        notes.append(f"step response {' '.join(f'{e * 1e12:+.2f}' for e in response)} ps, less the run without "
                     f"the step, which differed by {difference * 1e12:.4f} ps before it")
        peak = int(np.argmax(np.abs(response)))
        floor = FLOOR_SHARE * abs(response[peak])
        if not np.any(np.abs(response[peak:]) < floor):
            raise ValueError(f"the run ended before the response fell from {response[peak] * 1e12:+.2f} ps "
                             f"to {floor * 1e12:.2f} ps")
        figures["bandwidth_mhz"] = peak_bandwidth(response, fin) / 1e6
    except ValueError as missing:
        notes.append(f"bandwidth not measured: {missing}")
    return figures, notes


def model_comparison(params, data, fin, band, icp, vctrl0, step, cycles):
    """Agreement of the model with the run on the same stimulus."""
    figures, notes = {}, []
    try:
        measured = cycle_errors(data, fin, cycles)
        modelled = step_response(params, fin, band, icp, vctrl0, ENABLE_CYCLE, step, cycles)
        first = step - SETTLE_WINDOW
        figures["model_error_pct"] = agreement_pct(measured[first:], modelled[first:], SETTLE_WINDOW)
        response = modelled[step + 1:] - np.mean(modelled[first:step])
        notes.append(f"model step response {' '.join(f'{e * 1e12:+.2f}' for e in response[:12])} ps")
    except ValueError as missing:
        notes.append(f"model agreement not measured: {missing}")
    return figures, notes


def main():
    env = environment()
    fin = env["fin"]
    period = 1 / fin
    started = time.process_time()

    # Fit the model at this corner from the block decks
    # The run starts bias and pump at their operating point and no figure reads the monitor, so the fit leaves out
    # the start-up and interpolator decks, and it settles the line at this input clock alone.
    from model.fit import fit_corner

    print(f"loop: model fit at {env['corner']}", flush=True)
    params = fit_corner(env["header"], env["netlist"], env["folder"] / "fit", env["corner"], env["vdd"], FIT_MINUTES,
                        settled_start=True, monitor=False, fin_hz=fin)

    # Choose the band by the search rule, and the preset on its fitted curve
    control = control_table()
    try:
        band, vctrl_lock, vreg_lock = accepted_band(params, fin, control)
        point = model_bandwidth(params, fin, control)
    except (CalibrationError, ValueError) as failure:
        raise SystemExit(f"loop: {failure}") from None
    icp = control["icp_by_band"][band]
    limits = window(params, band)
    vctrl0 = preset_vctrl(params, band, period, vctrl_lock)
    print(f"loop: band {band}, ICP {icp}, lock expected at VCTRL {vctrl_lock:.4f} V and VREG {vreg_lock:.4f} V, "
          f"preset {vctrl0:.4f} V, window {limits[0]:.3f} to {limits[1]:.3f} V", flush=True)
    print(f"loop: model bandwidth {point['bandwidth_hz'] / 1e6:.1f} MHz at the lock point", flush=True)

    # Settle from the preset, then step the input phase
    step = step_cycle(point["bandwidth_hz"], fin)
    cycles = step + after_cycles(point["bandwidth_hz"], fin)
    print(f"loop: transient of {cycles} cycles, PDEN at cycle {ENABLE_CYCLE}, phase step at cycle {step}", flush=True)
    # Run up to the cycle of the step once, then on with and without the step from that state
    before = time.time()
    start = bias_point(env, band, icp, vctrl0)
    text = deck(env, band, icp, vctrl0, period, cycles, step, start)
    branch.run(text, env["folder"], "loop_shared", step * period, branches(), saved_vectors(), minutes=30)
    print(f"loop: transients took {time.time() - before:.0f} s", flush=True)

    # Measure, then compare with the model
    data = spice.read_wrdata(env["folder"] / "loop.dat")
    reference = spice.read_wrdata(env["folder"] / "loop_nostep.dat")
    figures, notes = evaluate(data, env["vdd"], fin, step, limits, reference=reference)
    model_figures, model_notes = model_comparison(params, data, fin, band, icp, vctrl0, step, cycles)
    figures |= model_figures
    for note in notes + model_notes:
        print(f"loop: {note}")

    # Print the figures with the CPU of the whole point
    figures["band"] = band
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
