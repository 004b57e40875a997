#!/usr/bin/env python3
"""Random jitter estimate of the line and the lane"""

import argparse
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from parade_tap import blocks, lockpoint, noise, spice  # noqa: E402

DOC = ROOT / "doc" / "noise.md"
PLOT = ROOT / "doc" / "plots" / "phase_noise_by_source.png"
BEGIN = "<!-- noise figures: begin -->"
END = "<!-- noise figures: end -->"

# Kicks: a trapezoid of 1 ps edges and a 2 ps top, so the charge is 3 ps times its height
KICK_RISE = 1e-12
KICK_TOP = 2e-12

# Charge of one kick on each node. A line node holds about 15 fF and the interpolator's summing node about 45 fF,
# so each kick is near 0.2 % of C VDD; on VREG and C_loop (1 pF each) a kick of 0.1 % still moves P8 by picoseconds.
CHARGE = {"line": 20e-18, "interp": 60e-18, "vreg": 0.7e-15, "vctrl": 0.5e-15}

# Kicks across the cycle on a line node and the summing node, one a cycle
KICKS = 24

# VREG kicks, each read over the edges of four cycles, which is over four time constants of its pole
VREG_KICKS = 3
VREG_EDGES = 4

# The C_loop kick is read once VREG has followed it, as the mean of the last two of six edges
VCTRL_EDGES = 6

SETTLE = 1.1e-9
STEPS_PER_CYCLE = 200
RUN_MINUTES = 40
NOISE_MINUTES = 10

# Noise read at two points a decade from 100 kHz to 10 GHz; the flicker fit reads the decades up to 10 MHz
NOISE_FROM = 1e5
NOISE_TO = 1e10
FIT_TO = 1e7

# Linearity: the kicks at twice the charge must move the edges 2 +- 0.4 times as far, fitted over each class
LINEARITY_TOLERANCE = 0.2

# Stages between P0 and P8, inside the loop, and stages ahead of P0 (L1, L2, D0), outside it
LINE_STAGES = 8
LEAD_IN_STAGES = 3

# Offsets of the estimate: 1 MHz to half the input frequency
BAND_LOW = 1e6
GRID_POINTS = 400

CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES = ("line", "lead-in", "vreg", "pump", "interp")
SOURCE_NAMES = {
    "line": "line stages D1 to D8",
    "lead-in": "lead-in stages L1, L2, D0",
    "vreg": "regulator (follower and bleeder) on VREG",
    "pump": "pump on C_loop",
    "interp": "interpolator summing node",
}


def pump_code(band):
    codes = tomllib.loads((ROOT / "model" / "control.toml").read_text()).get("icp_by_band")
    if not isinstance(codes, list) or len(codes) != 4:
        raise ValueError("model/control.toml: icp_by_band must give a code for each of the 4 bands")
    return codes[band]


def head_commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                               check=True, timeout=30)
    except (OSError, subprocess.SubprocessError) as failure:
        raise ValueError(f"no commit for the run: {failure}") from None
    return found.stdout.strip()


def cpu_seconds(started):
    times = os.times()
    return time.process_time() - started + times.children_user + times.children_system


# Arguments named with their run

def keyed(values, name):
    """{key: float} from KEY=VALUE arguments."""
    table = {}
    for item in values or []:
        key, _, value = item.partition("=")
        try:
            table[key.strip()] = float(value)
        except ValueError:
            raise ValueError(f"--{name} {item!r}: expected KEY=NUMBER") from None
    return table


def point_value(table, name, corner, f_in_hz):
    for key in (f"{corner}@{f_in_hz / 1e9:g}", corner):
        if key in table:
            return table[key]
    raise ValueError(f"no --{name} for {corner} at {f_in_hz / 1e9:g} GHz")


# Transient with kicks

def schedule(period):
    """Kick times of each class, and the stop time."""
    settle = math.ceil(SETTLE / period)
    start = lockpoint.FIRST_EDGE
    line = [start + (settle + k) * period + (k + 0.5) * period / KICKS for k in range(KICKS)]
    first = settle + KICKS + 1
    vreg = [start + (first + VREG_EDGES * j) * period + j * period / VREG_KICKS for j in range(VREG_KICKS)]
    held = start + (first + VREG_EDGES * VREG_KICKS + 1) * period + period / 2
    stop = held + (VCTRL_EDGES + 1) * period
    return {"line": line, "interp": line, "vreg": vreg, "vctrl": [held]}, stop


def kick_nodes(prefix):
    return {"line": f"xcore{prefix}.p4", "interp": f"xinterp{prefix}.outp", "vreg": f"{prefix}vreg",
            "vctrl": f"{prefix}vctrl"}


def kick_source(name, node, times, charge):
    height = charge / (KICK_TOP + KICK_RISE)
    points = ["0 0"]
    for t in times:
        points += [f"{t:.6e} 0", f"{t + KICK_RISE:.6e} {height:.6e}", f"{t + KICK_RISE + KICK_TOP:.6e} {height:.6e}",
                   f"{t + 2 * KICK_RISE + KICK_TOP:.6e} 0"]
    return f"I{name} 0 {node} pwl({' '.join(points)})"


def copy_lines(prefix, band):
    """One copy of the line, its loads and the interpolator at code 0, with VCTRL on C_loop and the pump idle."""
    code = pump_code(band)
    icp0 = "vdd" if code & 1 else "0"
    icp1 = "vdd" if code & 2 else "0"
    node = f"{prefix}vctrl"
    return [
        *lockpoint.core_lines(prefix, band, "vdd", node),
        f"Xcp{prefix} 0 vdd 0 vdd 0 {icp0} {icp1} {prefix}vbn {prefix}vbp {node} vdd 0 pt_cp",
        f"Cvctrl{prefix} {node} 0 {{0.15f*wire}}",
    ]


def bias_vectors():
    names = ["v(xcoreq.p3)", "v(xcoreq.n3)", "v(xcoreq.p4)", "v(xcoreq.n4)", "v(qvreg)", "v(qvctrl)",
             "v(xinterpq.outp)", "v(xinterpq.outn)"]
    return names + [f"v(q{side}{k})" for side in ("ph", "nh") for k in range(8)]


def saved():
    names = []
    for prefix in "qkd":
        names += [f"v(xcore{prefix}.p8)", f"v(xcore{prefix}.n8)", f"v({prefix}ckout)"]
    return names + bias_vectors()


def transient_deck(env, point, period, times, stop, data, options):
    vdd = float(env["vdd"])
    vectors = " ".join(saved())
    lines = [f"* kicks at lock, band {point['band']}, VCTRL {point['vctrl']:.5f} V", *lockpoint.includes(env), "",
             f"Vdd vdd 0 {vdd:g}", lockpoint.clock_source(period, vdd), ""]
    for prefix, scale, title in (("q", 0, "quiet copy"), ("k", 1, "copy kicked once"), ("d", 2, "copy kicked twice")):
        lines += [f"* {title}", *copy_lines(prefix, point["band"])]
        if scale:
            lines += [kick_source(f"{cls}{prefix}", node, times[cls], scale * CHARGE[cls])
                      for cls, node in kick_nodes(prefix).items()]
        lines.append("")
    lines += [
        "* Start C_loop at the lock value; nothing holds it after time zero",
        ".ic " + " ".join(f"v({prefix}vctrl)={point['vctrl']:.5f}" for prefix in "qkd"),
        "",
        f".save {vectors}",
        options,
        ".control",
        f"tran 1p {stop:.5e} 0 {period / STEPS_PER_CYCLE:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {vectors}",
        f"echo {spice.MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_kicks(env, point, period, folder):
    times, stop = schedule(period)
    name = "kicks"
    data = f"{name}.txt"
    print(f"noise: kick transient to {stop * 1e9:.2f} ns, {KICKS} kicks on P4 and the summing node, "
          f"{VREG_KICKS} on VREG, 1 on C_loop", flush=True)
    lockpoint.run_converged(lambda options: transient_deck(env, point, period, times, stop, data, options),
                            folder, name, RUN_MINUTES)
    wave = spice.read_wrdata(Path(folder) / data)
    if wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s")
    missing = [vector for vector in ["time"] + saved() if vector not in wave]
    if missing:
        raise ValueError(f"the waveform has no {', '.join(missing)}")
    return wave, times


def pair(wave, prefix, tap):
    return wave[f"v(xcore{prefix}.p{tap})"], wave[f"v(xcore{prefix}.n{tap})"]


def sensitivities(wave, times, period, vdd):
    """Edge shifts per unit charge of each class at P8 and CKOUT, from the copy kicked once and twice."""
    t = wave["time"]
    readings = {}
    for prefix, scale in (("k", 1), ("d", 2)):
        p8 = {}
        ck = {}
        for cls, edges in (("line", 1), ("interp", 1), ("vreg", VREG_EDGES), ("vctrl", VCTRL_EDGES)):
            charge = scale * CHARGE[cls]
            rise, fall = noise.kick_shifts(t, pair(wave, prefix, 8), pair(wave, "q", 8), times[cls], edges, period)
            p8[cls] = (rise / charge, fall / charge)
            rise, fall = noise.kick_shifts(t, wave[f"v({prefix}ckout)"], wave["v(qckout)"], times[cls], edges,
                                           period, level=vdd / 2)
            ck[cls] = (rise / charge, fall / charge)
        readings[prefix] = {"p8": p8, "ckout": ck}
    return readings


def linearity(readings):
    """Slope of the shifts at twice the charge against those at the charge, per unit charge, for each class."""
    slopes = {}
    for cls, output in (("line", "p8"), ("interp", "ckout"), ("vreg", "p8"), ("vctrl", "p8")):
        once = np.concatenate([part.ravel() for part in readings["k"][output][cls]])
        twice = np.concatenate([part.ravel() for part in readings["d"][output][cls]])
        if not np.any(once):
            raise ValueError(f"the {cls} kicks moved no edge")
        slopes[cls] = float(np.dot(once, twice) / np.dot(once, once))
    return slopes


# Noise of block copies held at the bias points

def noise_control(outputs):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for output in outputs:
        lines += [f"noise v(meas_{output}) vac dec 2 {NOISE_FROM:g} {NOISE_TO:g}", "setplot previous",
                  f"wrdata {output}.txt onoise_spectrum", "destroy all"]
    return lines + [f"echo {spice.MARKER}", ".endc", ".end"]


def stepped_control(name, points):
    """One noise analysis of output name at each point, a {source: level} table altered in before each."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, levels in enumerate(points):
        lines += [f"alter {source} dc = {level:.6f}" for source, level in levels.items()]
        lines += [f"noise v(meas_{name}) vac dec 2 {NOISE_FROM:g} {NOISE_TO:g}", "setplot previous",
                  f"wrdata {name}{k}.txt onoise_spectrum", "destroy all"]
    return lines + [f"echo {spice.MARKER}", ".endc", ".end"]


def sensed(name, node, level):
    """Hold node at level through a 0 V source whose current a unit transresistance turns into meas_name."""
    return [f"Vsense_{name} {node} held_{name} 0", f"Vheld_{name} held_{name} 0 {level:.6f}",
            f"Hmeas_{name} meas_{name} 0 Vsense_{name} 1"]


def noise_header(env, title):
    return [f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', "",
            "* input of the analysis, connected to nothing that is read", "Vac acin 0 dc 0 ac 1", "Racin acin 0 1k", ""]


def stage_deck(env, band, biases):
    """One line stage, its sources stepped through the bias points of the P4 kicks."""
    vdd = float(env["vdd"])
    nodes = {"vinp": "v(xcoreq.p3)", "vinn": "v(xcoreq.n3)", "vreg": "v(qvreg)", "vheld_s": "v(xcoreq.p4)",
             "voutn": "v(xcoreq.n4)"}
    points = [{source: bias[node] for source, node in nodes.items()} for bias in biases]
    first = points[0]
    lines = noise_header(env, "line stage at the bias points of the P4 kicks")
    lines += [f"Vb0 b0 0 {vdd if band & 1 else 0:g}", f"Vb1 b1 0 {vdd if band & 2 else 0:g}",
              f"Vinp inp 0 {first['vinp']:.6f}", f"Vinn inn 0 {first['vinn']:.6f}", f"Vreg vreg 0 {first['vreg']:.6f}",
              "Xstage inp inn outp outn b0 b1 vreg 0 pt_stage",
              *sensed("s", "outp", first["vheld_s"]), f"Voutn outn 0 {first['voutn']:.6f}", ""]
    return "\n".join(lines + stepped_control("s", points)) + "\n"


def interp_deck(env, biases):
    """One interpolator at code 0, its sources stepped through the bias points of the summing node kicks."""
    vdd = float(env["vdd"])
    taps = [f"{side}{j}" for side in ("ph", "nh") for j in range(8)]
    nodes = {f"v{tap}": f"v(q{tap})" for tap in taps}
    nodes |= {"vheld_i": "v(xinterpq.outp)", "voutn": "v(xinterpq.outn)"}
    points = [{source: bias[node] for source, node in nodes.items()} for bias in biases]
    first = points[0]
    selects = [vdd, 0, 0, 0, vdd, 0, 0, 0] + [0] * 16
    lines = noise_header(env, "interpolator at code 0 at the bias points of the summing node kicks")
    lines += [f"Vdd vdd 0 {vdd:g}", *(f"Vsel{j} sel{j} 0 {level:g}" for j, level in enumerate(selects)),
              "Xbias vbn vbp vdd 0 pt_bias",
              *(f"V{tap} {tap} 0 {first['v' + tap]:.6f}" for tap in taps),
              f"Xinterp {' '.join(taps)} {' '.join(f'sel{j}' for j in range(24))} vbp ckout vdd 0 pt_interp",
              "Cckout ckout 0 {0.15f*wire}",
              *sensed("i", "xinterp.outp", first["vheld_i"]), f"Voutn xinterp.outn 0 {first['voutn']:.6f}", ""]
    return "\n".join(lines + stepped_control("i", points)) + "\n"


def control_deck(env, band, vctrl, vreg):
    """pt_reg with VREG held, and pt_cp idle and with both switches on, VCTRL held, at the lock point."""
    vdd = float(env["vdd"])
    code = pump_code(band)
    icp = [vdd if code & 1 else 0, vdd if code & 2 else 0]
    lines = noise_header(env, "regulator and pump at the lock point")
    lines += [f"Vdd vdd 0 {vdd:g}", "",
              "* regulator",
              "Xbiasr vbnr vbpr vdd 0 pt_bias", f"Vctrlr vctrlr 0 {vctrl:.6f}",
              "Xreg vctrlr vregr vbnr vdd 0 pt_reg", *sensed("vreg", "vregr", vreg), ""]
    for name, on in (("idle", False), ("on", True)):
        inc, incb = (vdd, 0) if on else (0, vdd)
        lines += [f"* pump {name}", f"Xbias{name} vbn{name} vbp{name} vdd 0 pt_bias",
                  f"Vinc{name} inc{name} 0 {inc:g}", f"Vincb{name} incb{name} 0 {incb:g}",
                  f"Xcp{name} inc{name} incb{name} inc{name} incb{name} 0 {icp[0]:g} {icp[1]:g} vbn{name} vbp{name} "
                  f"vctrl{name} vdd 0 pt_cp",
                  *sensed(f"pump_{name}", f"vctrl{name}", vctrl), ""]
    return "\n".join(lines + noise_control(["vreg", "pump_idle", "pump_on"])) + "\n"


def spectra(folder, outputs, grid, fit=False):
    """Fast level and slow part on the grid of each output's noise current, with S_w and f_c fitted when asked.

    Only the line stage is fitted: the pump and the interpolator carry bias noise behind poles, which no single
    corner describes.
    """
    parts = {"fast": [], "slow": [], "white": [], "corner": []}
    for output in outputs:
        f, psd = noise.spectrum(Path(folder) / f"{output}.txt")
        fast, slow = noise.split_spectrum(f, psd, grid)
        low = f <= FIT_TO * 1.001
        white, corner = noise.fit_flicker(f[low], psd[low]) if fit else (math.nan, math.nan)
        for name, value in zip(parts, (fast, slow, white, corner)):
            parts[name].append(value)
    return {name: np.array(values) for name, values in parts.items()}


def bias_points(wave, times):
    """Quiet copy's node voltages in the middle of each kick."""
    middle = np.asarray(times) + KICK_RISE + KICK_TOP / 2
    return [{name: float(np.interp(moment, wave["time"], wave[name])) for name in bias_vectors()}
            for moment in middle]


def run_noise(env, point, wave, times, folder, grid):
    line_bias = bias_points(wave, times["line"])
    interp_bias = bias_points(wave, times["interp"])
    t = wave["time"]
    vreg = float(np.mean(wave["v(qvreg)"][t >= SETTLE]))
    vctrl = float(np.mean(wave["v(qvctrl)"][t >= SETTLE]))
    print(f"noise: .noise on {len(line_bias)} stage copies, {len(interp_bias)} interpolator copies, the regulator "
          f"and the pump (VREG {vreg:.4f} V, VCTRL {vctrl:.5f} V)", flush=True)
    sources = {}
    spice.run(stage_deck(env, point["band"], line_bias), folder, "noise_stage", minutes=NOISE_MINUTES)
    sources["line"] = spectra(folder, [f"s{k}" for k in range(len(line_bias))], grid, fit=True)
    spice.run(interp_deck(env, interp_bias), folder, "noise_interp", minutes=NOISE_MINUTES)
    sources["interp"] = spectra(folder, [f"i{k}" for k in range(len(interp_bias))], grid)
    spice.run(control_deck(env, point["band"], vctrl, vreg), folder, "noise_control", minutes=NOISE_MINUTES)
    for name in ("vreg", "pump_idle", "pump_on"):
        sources[name] = {key: value[0] for key, value in spectra(folder, [name], grid).items()}
    return sources, vreg, vctrl


# Combination

def estimate(readings, sources, period, bandwidth, overlap, f):
    """Edge-jitter PSD and RMS jitter of each source at P8 and CKOUT on the grid f."""
    kicked = readings["k"]
    high = noise.high_pass(f, bandwidth)

    def pair_psd(shifts, source):
        parts = [noise.edge_psd(f, part, period, source["fast"], source["slow"]) for part in shifts]
        return sum(fast + slow for fast, slow in parts)

    # Pseudo-differential nodes: the rising edge sees the true node's rising kicks and the complement's falling
    # kicks, which match the true node's falling kicks, so one stage counts once with both directions
    stage = pair_psd(kicked["p8"]["line"], sources["line"])
    interp = pair_psd(kicked["ckout"]["interp"], sources["interp"])

    # VREG and C_loop: one node each, rising edges only
    regulator = sources["vreg"]
    vreg = {output: sum(noise.edge_psd(f, kicked[output]["vreg"][0], period, regulator["fast"], regulator["slow"]))
            * high for output in ("p8", "ckout")}
    on, idle = sources["pump_on"], sources["pump_idle"]
    current = noise.pump_current(on["fast"], on["slow"], idle["fast"], idle["slow"], overlap / period)
    pump = {output: noise.held_psd(f, float(np.mean(noise.settled_shift(kicked[output]["vctrl"][0]))), current,
                                   bandwidth)
            for output in ("p8", "ckout")}

    lead_in = LEAD_IN_STAGES * stage
    psd = {
        "p8": {"line": LINE_STAGES * stage * high, "lead-in": lead_in, "vreg": vreg["p8"], "pump": pump["p8"]},
        "ckout": {"lead-in": lead_in, "vreg": vreg["ckout"], "pump": pump["ckout"], "interp": interp},
    }
    jitter = {output: {name: noise.rms(f, part, f[0], f[-1]) for name, part in parts.items()}
              for output, parts in psd.items()}
    for output, parts in psd.items():
        jitter[output]["total"] = noise.rms(f, sum(parts.values()), f[0], f[-1])
    return psd, jitter, current


def point_run(args):
    env = blocks.signoff_environment("noise", frequency=True)
    fin = env["fin"]
    period = 1 / fin
    folder = env["folder"]
    bandwidth = point_value(keyed(args.bandwidth, "bandwidth"), "bandwidth", env["corner"], fin) * 1e6
    overlap = point_value(keyed(args.overlap, "overlap"), "overlap", env["corner"], fin) * 1e-12
    started = time.process_time()
    commit = head_commit()
    print(f"noise: {env['corner']} at {fin / 1e9:g} GHz, commit {commit}, loop bandwidth {bandwidth / 1e6:.2f} MHz "
          f"and pump overlap {overlap * 1e12:.2f} ps from {args.source}", flush=True)

    # Find the lock point in this run
    point = lockpoint.lock_point(env, fin, folder / "lock")
    print(f"noise: lock point band {point['band']}, VCTRL {point['vctrl']:.5f} V, VREG {point['vreg']:.4f} V",
          flush=True)

    # Kick the nodes, read the shifts, and check they scale with the charge
    wave, times = run_kicks(env, point, period, folder)
    readings = sensitivities(wave, times, period, float(env["vdd"]))
    slopes = linearity(readings)
    print("noise: shift at twice the charge over the shift at the charge, per unit charge: "
          + ", ".join(f"{cls} {slope:.3f}" for cls, slope in slopes.items()), flush=True)
    off = {cls: slope for cls, slope in slopes.items() if abs(slope - 1) > LINEARITY_TOLERANCE}
    if off:
        raise ValueError("the kicks are not small: " + ", ".join(f"{cls} {slope:.3f}" for cls, slope in off.items()))

    # Noise at the bias points, then the jitter by source
    f = np.geomspace(BAND_LOW, fin / 2, GRID_POINTS)
    sources, vreg, vctrl = run_noise(env, point, wave, times, folder, f)
    psd, jitter, pump = estimate(readings, sources, period, bandwidth, overlap, f)
    cpu = cpu_seconds(started)

    kicked = readings["k"]
    line_peak = float(np.max(np.abs(np.concatenate(kicked["p8"]["line"], axis=1))))
    result = {
        "corner": env["corner"], "fin_hz": fin, "band": point["band"], "vctrl_v": vctrl, "vreg_v": vreg,
        "bandwidth_hz": bandwidth, "overlap_s": overlap, "source": args.source, "cpu_s": cpu, "commit": commit,
        "charges_c": CHARGE, "linearity": slopes, "line_peak_s_per_c": line_peak,
        "vctrl_step_s_per_c": float(np.mean(noise.settled_shift(kicked["p8"]["vctrl"][0]))),
        "vreg_sum_s_per_c": float(np.mean(kicked["p8"]["vreg"][0].sum(axis=1))),
        "noise": {"line_fast": float(np.mean(sources["line"]["fast"])),
                  "line_corner": float(np.median(sources["line"]["corner"])),
                  "interp_fast": float(np.mean(sources["interp"]["fast"])),
                  "vreg_fast": float(sources["vreg"]["fast"]),
                  "pump_fast": float(pump[-1]), "pump_at_band_low": float(pump[0])},
        "jitter_s": jitter, "frequency_hz": f.tolist(),
        "psd": {output: {name: part.tolist() for name, part in parts.items()} for output, parts in psd.items()},
    }
    (folder / "noise.json").write_text(json.dumps(result))

    for output in ("p8", "ckout"):
        parts = ", ".join(f"{name} {value * 1e15:.1f} fs" for name, value in jitter[output].items())
        print(f"note: {output.upper()} estimate, {BAND_LOW / 1e6:g} MHz to {f[-1] / 1e9:g} GHz: {parts}")
    print(f"note: estimate from schematic kick sensitivities and .noise, not a jitter measured in transient; "
          f"cpu {cpu:.0f} s")
    print(f"rj_p8_fs = {jitter['p8']['total'] * 1e15:.2f}")
    print(f"rj_ckout_fs = {jitter['ckout']['total'] * 1e15:.2f}")
    print(f"cpu_s = {cpu:.0f}")


# Report

def point_label(result):
    return f"{result['corner']}, {result['fin_hz'] / 1e9:g} GHz"


def figure_block(results, runs):
    lines = [BEGIN, "", "Every figure below is an estimate from schematic kick sensitivities and `.noise`, not a jitter "
             "measured in transient. The runs:", "",
             "| Run folder | Command |", "|---|---|"]
    lines += [f"| `{folder}` | `{command}` |" for folder, command in runs]
    lines += ["", "| Point | Commit | Band | VCTRL (V) | VREG (V) | Loop bandwidth (MHz) | Pump overlap (ps) | CPU (s) |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {point_label(result)} | {result['commit']} | {result['band']} | {result['vctrl_v']:.4f} | "
                     f"{result['vreg_v']:.4f} | {result['bandwidth_hz'] / 1e6:.2f} | {result['overlap_s'] * 1e12:.2f} | "
                     f"{result['cpu_s']:.0f} |")
    lines += ["", f"RMS jitter added from {BAND_LOW / 1e6:g} MHz to half the input frequency (fs):", "",
              "| Point | Output | " + " | ".join(SOURCE_NAMES[name] for name in SOURCES) + " | Total |",
              "|---|---|" + "---|" * (len(SOURCES) + 1)]
    for result in results:
        for output in ("p8", "ckout"):
            parts = result["jitter_s"][output]
            cells = [f"{parts[name] * 1e15:.1f}" if name in parts else "" for name in SOURCES]
            lines.append(f"| {point_label(result)} | {output.upper()} | " + " | ".join(cells)
                         + f" | {parts['total'] * 1e15:.1f} |")
    lines += ["", "Sensitivities and noise levels:", "",
              "| Point | Peak P8 shift per charge, P4 (ps/fC) | Sum of P8 shifts per charge, VREG (ps/fC) "
              "| Settled P8 shift per charge, C_loop (ps/fC) | Linearity at twice the charge (line, interp, VREG, "
              "C_loop) | Stage fast level, mean (A²/Hz) | Stage f_c, median (kHz) | Pump at half the input frequency (A²/Hz) |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        slopes = result["linearity"]
        lines.append(f"| {point_label(result)} | {result['line_peak_s_per_c'] * 1e-3:.3f} | "
                     f"{result['vreg_sum_s_per_c'] * 1e-3:.3f} | {result['vctrl_step_s_per_c'] * 1e-3:.3f} | "
                     + ", ".join(f"{slopes[cls]:.3f}" for cls in ("line", "interp", "vreg", "vctrl"))
                     + f" | {result['noise']['line_fast']:.3g} | {result['noise']['line_corner'] / 1e3:.3g} | "
                     f"{result['noise']['pump_fast']:.3g} |")
    lines += ["", f"![Phase noise by source]({PLOT.relative_to(DOC.parent)})", "",
              f"The plot shows the point {point_label(results[0])} of the first run, with the same figures. "
              "`tools/noise_estimate.py report` writes both.", "", END]
    return "\n".join(lines)


def plot(result, path, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = np.array(result["frequency_hz"])
    colours = dict(zip(SOURCES, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))
    figure, axes = pyplot.subplots(figsize=(6, 3.8), dpi=80)
    for output, style in (("p8", "-"), ("ckout", "--")):
        parts = {name: np.array(part) for name, part in result["psd"][output].items()}
        for name, part in parts.items():
            axes.semilogx(f, noise.phase_noise(part, result["fin_hz"]), style, color=colours[name],
                          label=f"{output.upper()} {name}")
        axes.semilogx(f, noise.phase_noise(sum(parts.values()), result["fin_hz"]), style, color="black",
                      label=f"{output.upper()} total")
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def report(args):
    if len(args.command) != len(args.run):
        raise ValueError(f"{len(args.run)} run folders for {len(args.command)} commands")
    results = []
    for folder in args.run:
        paths = sorted(Path(folder).glob("spec/noise/*/noise.json"))
        if not paths:
            raise ValueError(f"{folder}: no spec/noise/*/noise.json, the run made no point")
        found = []
        for path in paths:
            try:
                found.append(json.loads(path.read_text()))
            except json.JSONDecodeError as garbled:
                raise ValueError(f"{path}: {garbled}") from None
        results += sorted(found, key=lambda result: (CORNERS.index(result["corner"]), -result["fin_hz"]))
    text = DOC.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{DOC}: needs exactly one pair of noise figure markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    DOC.write_text(head + figure_block(results, list(zip(args.run, args.command))) + tail)
    first = results[0]
    title = (f"Phase noise added by source, estimate from schematic sensitivities and .noise\n"
             f"{point_label(first)}, run {args.run[0]}, commit {first['commit']}")
    plot(first, PLOT, title)
    print(f"noise: wrote {len(results)} points into {DOC.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Random jitter estimate from kick sensitivities and .noise")
    commands = parser.add_subparsers(dest="mode", required=True)
    point = commands.add_parser("point", help="one corner and frequency, run by signoff as the noise bench")
    point.add_argument("--bandwidth", action="append", help="CORNER@GHZ=MHZ, the loop bandwidth on transistors")
    point.add_argument("--overlap", action="append", help="CORNER=PS, the PFD overlap of the pump")
    point.add_argument("--source", required=True, help="the run that gave the bandwidth and overlap")
    summary = commands.add_parser("report", help="write the figures of a run into doc/noise.md and the plot")
    summary.add_argument("run", nargs="+", help="the --out folders of signoff sim, in the order of the table")
    summary.add_argument("--command", action="append", required=True, help="the command that made each run")
    args = parser.parse_args()
    if args.mode == "point":
        point_run(args)
    else:
        report(args)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lockpoint.LockError, ValueError) as failure:
        print(f"noise: failed, {failure}", file=sys.stderr)
        sys.exit(1)
