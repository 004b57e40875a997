#!/usr/bin/env python3
"""Closed loop on transistors"""

import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from parade_tap import measure, spice  # noqa: E402
import tuning  # noqa: E402

SETTLE_WINDOW = 20
PRESET_SHORT = 0.12
STEP_SHARE = 1 / 16
EDGE = 20e-12
SOURCE_OHMS = 100
ENABLE_AT = 1.5e-9
SEARCH_STEP = 0.03
SEARCH_STEPS = 8
SEARCH_MARGIN = 0.03

# Pump trim after reset, larger in the slower bands whose S is lower
ICP_BY_BAND = (2, 2, 3, 3)


def environment():
    """Corner and files that signoff hands to the command."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_FIN_GHZ", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop: missing {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "fin": float(os.environ["SIGNOFF_FIN_GHZ"]) * 1e9,
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def band_search(env, period):
    """Sweep bands from the shortest delay up at the input frequency and take the first that the search accepts.

    Bands 0 to 2 must lock with VREG above the search threshold, band 3 only above VREG_LO.
    """
    told = tuning.environment()
    netlist_text = Path(told["SIGNOFF_NETLIST"]).read_text()
    vh = round(env["vdd"] - tuning.VH_MARGIN, 4)
    steps = [round(vh - k * SEARCH_STEP, 4) for k in range(SEARCH_STEPS)]
    for band in range(4):
        rows = tuning.run_band(told, band, steps, 1 / period, tuning.DWELL, "_search", netlist_text)
        try:
            vl = tuning.window_low(rows)
        except ValueError:
            # VREG stays above VREG_LO over the whole sweep, so VL lies below it
            vl = min(steps)
            print(f"loop: VREG stays above VREG_LO down to {vl:.3f} V, taken as the window low end", flush=True)
        usable = sorted((v, vreg, delay) for v, vreg, delay, _ in rows if delay is not None)
        vctrl = np.array([v for v, _, _ in usable])
        vreg = np.array([level for _, level, _ in usable])
        delay = np.array([d for _, _, d in usable])
        if vctrl.size < 2 or not delay.min() <= period <= delay.max():
            print(f"loop: band {band} does not reach a period", flush=True)
            continue
        vlock = measure.preset_vctrl(vctrl, delay, period)
        vreg_lock = float(np.interp(vlock, vctrl, vreg))
        threshold = tuning.VREG_LO + (SEARCH_MARGIN if band < 3 else 0.0)
        print(f"loop: band {band}, window {vl:.3f} to {vh:.3f} V, lock near VCTRL {vlock:.3f} V, "
              f"VREG {vreg_lock:.3f} V against {threshold:.3f} V", flush=True)
        if vlock >= vl and vreg_lock >= threshold:
            return band, (vl, vh), preset_voltage(vctrl, delay, (vl, vh), period)
    raise SystemExit(f"loop: no band is accepted for a period of {period * 1e12:.1f} ps")


def preset_voltage(vctrl, delay, window, period):
    """VCTRL at which the line is PRESET_SHORT of a period short, so the loop must lengthen it."""
    target = period * (1 - PRESET_SHORT)
    if float(np.interp(window[1], vctrl, delay)) > target:
        raise SystemExit(f"loop: the band cannot start {PRESET_SHORT:.0%} short of the period inside the window")
    return measure.preset_vctrl(vctrl, delay, target)


def bias_point(env, band, vctrl0):
    """Operating point of bias and pump at the preset, so the loop starts with the pump's replica loop settled."""
    text = f"""* bias and pump at the preset
.include "{env['header']}"
.include "{env['netlist']}"
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl0:.5f}
{codes(band, env['vdd'])}
Xbias vbn vbp vdd 0 pt_bias
Xcp 0 vdd 0 vdd preset icp0 icp1 vbn vbp vctrl vdd 0 pt_cp
.control
op
print all
echo RUN_COMPLETE
.endc
.end
"""
    log = spice.run(text, env["folder"], "bias_point", minutes=5)
    found = re.findall(r"(?m)^((?:xbias|xcp)\.\w+|vbn|vbp) = (\S+)$", log)
    if len(found) < 10:
        raise SystemExit("loop: the bias point printed too few nodes")
    return {f"xdut.{node}": float(value) for node, value in found}


def clock_source(period, cycles, step_cycle, step, vdd):
    """PWL of the input clock with real edges and a phase step at one cycle."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        shift = step if cycle >= step_cycle else 0.0
        rise = cycle * period + shift + period / 4
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def codes(band, vdd):
    """Static logic outputs during the run: band, pump trim and lane code 0."""
    icp = ICP_BY_BAND[band]
    levels = {"B0": band & 1, "B1": band >> 1 & 1, "ICP0": icp & 1, "ICP1": icp >> 1 & 1, "PRESET": 0}
    levels |= {f"EVEN{k}": int(k == 0) for k in range(4)}
    levels |= {f"ODD{k}": int(k == 0) for k in range(4)}
    levels |= {f"WEIGHT{k}": 0 for k in range(16)}
    return "\n".join(f"V{name.lower()} {name.lower()} 0 {vdd * level:g}" for name, level in levels.items())


def deck(env, band, vctrl0, period, cycles, step_cycle, start):
    ph = " ".join(f"ph{k}" for k in range(8))
    nh = " ".join(f"nh{k}" for k in range(8))
    lane = " ".join([*(f"even{k}" for k in range(4)), *(f"odd{k}" for k in range(4)), *(f"weight{k}" for k in range(16))])
    taps = " ".join(f"v(xdut.xcore.p{k}) v(xdut.xcore.n{k})" for k in range(9))
    lines = " ".join(f"v(ph{k}) v(nh{k})" for k in range(8))
    stop = cycles * period
    return f"""* parade-tap closed loop
.include "{env['header']}"
.include "{env['netlist']}"
.include "{ROOT / 'spice/pt_line.sp'}"
.include "{ROOT / 'spice/pt_core.sp'}"
.include "{ROOT / 'spice/pt_dll.sp'}"

* supply
Vdd vdd 0 {{vdd}}

* input clock through its source impedance
Vsrc src 0 PWL({clock_source(period, cycles, step_cycle, STEP_SHARE * period, env['vdd'])})
Rsrc src ckin {SOURCE_OHMS}

* logic outputs held at their codes
{codes(band, env['vdd'])}
Vpden pden 0 PWL(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + EDGE:.3e} {env['vdd']:g})

Xdut ckin {ph} {nh} ckout clkdiv ckloss b0 b1 icp0 icp1 preset pden {lane}
+ hl0 hl1 hl2 railhi railsr raillo alive mon vdd 0 pt_dll

* Initial voltages across capacitors to VDD count from the VDD node, so it is set too
.ic v(vdd)={env['vdd']:g} v(xdut.vctrl)={vctrl0:.5f}
{wrap_ic(start)}
.options method=trap
.tran 1p {stop:.4e} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata {env['folder'] / 'loop.dat'} {taps} {lines} v(xdut.vctrl) v(xdut.vreg) v(hl0) v(hl1) v(hl2) v(railhi) v(raillo) v(xdut.ref) v(xdut.fb) v(xdut.xcore.ck0)
echo RUN_COMPLETE
.endc
.end
"""


def wrap_ic(start):
    """Initial conditions of the bias and pump nodes, a few to a line."""
    items = [f"v({node})={volts:.5f}" for node, volts in start.items()]
    return "\n".join(".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def evaluate(data, vdd, fin, step_cycle, window):
    """Figures of a loop run from its waveforms. A figure that cannot be measured is left out with its reason."""
    period = 1 / fin
    figures, notes = {}, []
    t = data["time"]
    p0 = measure.diff_crossings(t, data["v(xdut.xcore.p0)"], data["v(xdut.xcore.n0)"])
    p8 = measure.diff_crossings(t, data["v(xdut.xcore.p8)"], data["v(xdut.xcore.n8)"])
    p8 = measure.edges_between(p8, ENABLE_AT, p0[-1] + period / 2)
    errors = measure.delay_errors(p0, p8, period)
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

    # Sampler clock delay from P0, the part of t_r ahead of the sampler decision
    try:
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

    # Bandwidth from the decay after the step
    try:
        response = after_step - static
        peak = int(np.argmax(np.abs(response)))
        noise = float(np.std(before_step[-SETTLE_WINDOW:]))
        notes.append(f"step response {' '.join(f'{e * 1e12:+.2f}' for e in response[:12])} ps")

        # A late input step must leave the line longer, so a falling response means swapped taps
        if response[peak] <= 0:
            raise ValueError("the line delay fell after a late input step")
        figures["bandwidth_mhz"] = measure.decay_bandwidth(response[peak:], fin, noise) / 1e6
    except ValueError as missing:
        notes.append(f"bandwidth not measured: {missing}")
    return figures, notes


def main():
    env = environment()
    period = 1 / env["fin"]
    started = time.process_time()

    # Choose the band and preset from the tuning curves at this corner
    print(f"loop: tuning sweep at {env['corner']}", flush=True)
    band, window, vctrl0 = band_search(env, period)
    print(f"loop: band {band}, VCTRL preset {vctrl0:.4f} V, window {window[0]:.3f} to {window[1]:.3f} V", flush=True)

    # Settle, then step the input phase
    step_cycle = int(os.environ.get("LOOP_STEP_CYCLE", "60"))
    cycles = step_cycle + int(os.environ.get("LOOP_AFTER_CYCLES", "25"))
    print(f"loop: transient of {cycles} cycles, phase step at cycle {step_cycle}", flush=True)
    before = time.time()
    start = bias_point(env, band, vctrl0)
    spice.run(deck(env, band, vctrl0, period, cycles, step_cycle, start), env["folder"], "loop", minutes=28)
    print(f"loop: transient took {time.time() - before:.0f} s", flush=True)

    # Measure and print the figures
    data = spice.read_wrdata(env["folder"] / "loop.dat")
    figures, notes = evaluate(data, env["vdd"], env["fin"], step_cycle, window)
    for note in notes:
        print(f"loop: {note}")
    figures["band"] = band
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
