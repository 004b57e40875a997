"""Line delay against VCTRL in every band"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "python"))

from parade_tap import measure, spice  # noqa: E402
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


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"tuning: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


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


def deck(env, band, steps, f_clock, dwell, name, netlist_text):
    vdd = float(env["SIGNOFF_VDD"])
    root = os.getcwd()
    period = 1 / f_clock
    points, stop = staircase(steps, dwell)
    pwl = " ".join(f"{t:.4g} {v:.4f}" for t, v in points)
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
        f"Vck cksrc 0 pulse(0 {vdd} 50p {EDGE} {EDGE} {period / 2 - EDGE:.4g} {period:.6g})",
        f"Rck cksrc ckin {SOURCE_OHMS}",
        "Xinbuf ckin ck ckb vdd 0 pt_inbuf",
        "Xbias vbn vbp vdd 0 pt_bias",
        "",
        "* control staircase",
        f"Vctrl vctrl 0 pwl({pwl})",
        "",
        "* regulator, line and tap loads",
        f"Xcore ck ckb b0 b1 vctrl vbn ref fb hl0 hl1 hl2 {taps} vreg vdd 0 pt_core",
        "Cref ref 0 {0.15f*wire}",
        "Cfb fb 0 {0.15f*wire}",
        "Cvreg vreg 0 {0.15f*wire}",
        "Cvctrl vctrl 0 {0.15f*wire}",
        "",
    ]
    lines += interp_instance(netlist_text)
    lines += [
        ".options method=trap",
        ".control",
        f"tran 2p {stop:.4g} 0 2p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(xcore.p0) v(xcore.n0) v(xcore.p8) v(xcore.n8) v(vreg) v(vctrl)",
        "echo RUN_COMPLETE",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_delays(wave, steps, dwell):
    """Line delay and VREG at each step, None from the first step where the line stops."""
    return line_tuning.step_delays(wave, steps, dwell, START, SETTLE)


def run_band(env, band, steps, f_clock, dwell, tag, netlist_text):
    name = f"band{band}{tag}"
    text = deck(env, band, steps, f_clock, dwell, name, netlist_text)
    spice.run(text, env["SIGNOFF_DIR"], name, minutes=15)
    path = os.path.join(env["SIGNOFF_DIR"], f"{name}.txt")
    wave = spice.read_wrdata(path)

    # Keep no waveform once it is measured
    os.remove(path)
    rows = step_delays(wave, steps, dwell)
    delays = [row[2] for row in rows if row[2] is not None]
    if delays:
        print(f"{name}: {len(delays)} of {len(rows)} steps measured, D {min(delays) * 1e12:.0f} "
              f"to {max(delays) * 1e12:.0f} ps", flush=True)
    else:
        print(f"{name}: no step measured", flush=True)
    return rows


def window_low(rows):
    """VCTRL at which VREG crosses VREG_LO."""
    return line_tuning.window_low(rows, VREG_LO)


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    vh = round(vdd - VH_MARGIN, 4)
    netlist_text = open(env["SIGNOFF_NETLIST"]).read()
    print(f"tuning: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, VH {vh:.3f} V", flush=True)

    # Run every band over the whole span at one clock
    count = int(round(SPAN / STEP)) + 1
    steps = [round(vh - k * STEP, 4) for k in range(count)]
    rows = {band: run_band(env, band, steps, F_CLOCK, DWELL, "", netlist_text) for band in BANDS}

    # Set the window from the band whose follower needs the most V_GS
    vl = max(window_low(rows[band]) for band in BANDS)
    print(f"tuning: window {vl:.3f} to {vh:.3f} V", flush=True)

    # A band whose line stops inside the window is judged on its measured part
    stopped = set()
    for band in BANDS:
        good = [row for row in rows[band] if row[2] is not None]
        if not good or good[-1][0] > vl:
            stopped.add(band)
            last = good[-1][0] if good else vh
            print(f"tuning: band {band} passes no edge below {last:.3f} V at {F_CLOCK / 1e9:.1f} GHz", flush=True)

    # Print the curves for the loop presets
    curves = {}
    for band in BANDS:
        usable = [row for row in rows[band] if row[2] is not None]
        for v, level, delay, settled in usable:
            print(f"curve band={band} vctrl={v:.4f} vreg={level:.4f} d_ps={delay * 1e12:.1f} "
                  f"settled={int(settled)}")
        usable.sort()
        curves[band] = ([row[0] for row in usable], [row[2] for row in usable])

    # Judge the bands that gave a curve, from band 0 up
    judged = []
    for band in BANDS:
        if len(curves[band][0]) < 2:
            print(f"tuning: band {band} gave {len(curves[band][0])} delays in the window, too few for a curve")
            break
        judged.append(band)
    if len(judged) < 2:
        raise ValueError(f"only bands {judged} gave a curve")
    curves = {band: curves[band] for band in judged}
    summary = measure.band_summary(curves, vl, vh, stopped)
    for band in judged[:-1]:
        print(f"overlap band={band} with={band + 1} pct={summary['overlaps_pct'][band]:.1f}")
    band0_vh = float(np.interp(vh, *curves[0]))
    top = judged[-1]
    top_vl = float(np.interp(max(vl, curves[top][0][0]), *curves[top]))
    vreg_vh = float(np.interp(vh, [r[0] for r in sorted(rows[0])], [r[1] for r in sorted(rows[0])]))

    # Report the slope at the lock points
    for f_lock in (2.4e9, 3.2e9):
        for band, vlock, s, kdl_lock in line_tuning.lock_points(curves, f_lock):
            print(f"lock f_ghz={f_lock / 1e9:.1f} band={band} vctrl={vlock:.4f} "
                  f"s_per_v={s:.2f} kdl_ns_per_v={kdl_lock * 1e9:.2f}")

    # Print the figures
    kdl = line_tuning.kdl_max(curves, vl, vh)
    print(f"fmin_ghz = {summary['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {summary['fmax_ghz']:.4f}")
    if judged == list(BANDS):
        print(f"overlap_pct = {summary['overlap_pct']:.2f}")
    else:
        print(f"tuning: no overlap figure, because band {judged[-1] + 1} gave no curve")
    print(f"vl_v = {vl:.4f}")
    print(f"vh_v = {vh:.4f}")
    print(f"vreg_lo_v = {VREG_LO:.4f}")
    print(f"vgs_follower_v = {vh - vreg_vh:.4f}")
    print(f"stage_band0_vh_ps = {band0_vh / 8 * 1e12:.2f}")
    if top != BANDS[-1] or top in stopped:
        print(f"tuning: band {top} stops above VL, {top_vl / 8 * 1e12:.1f} ps a stage at its last point")
    else:
        print(f"stage_band3_vl_ps = {top_vl / 8 * 1e12:.2f}")
    print(f"kdl_max_ns_per_v = {kdl * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"tuning: failed, {failure}", file=sys.stderr)
        sys.exit(1)
