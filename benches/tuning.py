"""Line delay against VCTRL in every band"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "python"))

from parade_tap import measure, spice  # noqa: E402

VREG_LO = 0.25
VH_MARGIN = 0.06
STEP = 0.025
SPAN = 0.27
F_CLOCK = 2.8e9
SLOW_PASSES = 2
EDGE = 25e-12
SOURCE_OHMS = 50
START = 2e-9
SETTLE = 0.9e-9
DWELL = 1.4e-9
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
        f"tran 1p {stop:.4g} 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(xcore.p0) v(xcore.n0) v(xcore.p8) v(xcore.n8) v(vreg) v(vctrl)",
        "echo RUN_COMPLETE",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def paired_delays(t, wave, edge):
    p0 = measure.diff_crossings(t, wave["v(xcore.p0)"], wave["v(xcore.n0)"], edge)
    p8 = measure.diff_crossings(t, wave["v(xcore.p8)"], wave["v(xcore.n8)"], edge)
    count = min(p0.size, p8.size)
    return p0[:count], p8[:count]


def step_delays(wave, steps, dwell):
    """Line delay and VREG at each step, None from the first step where the line stops."""
    t = wave["time"]
    vreg = wave["v(vreg)"]
    swing = wave["v(xcore.p8)"] - wave["v(xcore.n8)"]
    pairs = [paired_delays(t, wave, edge) for edge in ("rise", "fall")]
    p0_all = measure.diff_crossings(t, wave["v(xcore.p0)"], wave["v(xcore.n0)"], "both")
    p8_all = measure.diff_crossings(t, swing, np.zeros_like(swing), "both")
    results = []
    running = True
    for k, v in enumerate(steps):
        begin = START + (k - 1) * dwell if k else 0.0
        end = START + k * dwell

        # Average VREG over the settled part of the step
        held = (t >= begin + SETTLE) & (t <= end)
        level = float(np.mean(vreg[held]))

        # Stop where P8 no longer swings across half of VREG either way
        if running and np.ptp(swing[held]) < level:
            running = False
        if not running:
            results.append((v, level, None, False))
            continue

        # Take pairs launched after settling and arrived within the step
        delays, settled = [], True
        for p0, p8 in pairs:
            inside = (p0 >= begin + SETTLE) & (p8 <= end)
            delays += list(p8[inside] - p0[inside])
        if not delays:
            # A delay longer than the step has no settled pair, so the last arrival is taken
            settled = False
            for p0, p8 in pairs:
                arrived = np.flatnonzero((p8 > begin) & (p8 <= end))
                if arrived.size:
                    delays.append(p8[arrived[-1]] - p0[arrived[-1]])
        if not delays:
            running = False
            results.append((v, level, None, False))
            continue
        delay = float(np.median(delays))

        # Stop where P8 has lost edges, which would shift every later pairing by a cycle
        launched = np.count_nonzero((p0_all >= begin + SETTLE - delay) & (p0_all <= end - delay))
        arrived = np.count_nonzero((p8_all >= begin + SETTLE) & (p8_all <= end))
        if abs(launched - arrived) > 1:
            running = False
            results.append((v, level, None, False))
            continue
        results.append((v, level, delay, settled))
    return results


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
    v = np.array([row[0] for row in rows])
    vreg = np.array([row[1] for row in rows])
    order = np.argsort(v)
    v, vreg = v[order], vreg[order]
    if vreg[0] > VREG_LO or vreg[-1] < VREG_LO:
        raise ValueError(f"VREG spans {vreg[0]:.3f} to {vreg[-1]:.3f} V, not VREG_LO")
    return float(np.interp(VREG_LO, vreg, v))


def log_slope(v, d, point):
    """d ln D / dVCTRL at the delay point, from the two steps around it."""
    order = np.argsort(d)
    d_sorted, v_sorted = np.array(d)[order], np.array(v)[order]
    k = int(np.clip(np.searchsorted(d_sorted, point), 1, d_sorted.size - 1))
    return -(math.log(d_sorted[k]) - math.log(d_sorted[k - 1])) / (v_sorted[k] - v_sorted[k - 1])


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    vh = round(vdd - VH_MARGIN, 4)
    netlist_text = open(env["SIGNOFF_NETLIST"]).read()
    print(f"tuning: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, VH {vh:.3f} V", flush=True)

    # Run band 0 over the whole span to find the window low end
    count = int(round(SPAN / STEP)) + 1
    span_steps = [round(vh - k * STEP, 4) for k in range(count)]
    rows = {0: run_band(env, 0, span_steps, F_CLOCK, DWELL, "", netlist_text)}
    vl_band0 = window_low(rows[0])
    print(f"tuning: band 0 reaches VREG_LO at VCTRL {vl_band0:.3f} V", flush=True)

    # Run the other bands down to one step below it
    low = vl_band0 - STEP
    steps = [v for v in span_steps if v >= low - 1e-9]
    if steps[-1] > low + 1e-9:
        steps.append(round(steps[-1] - STEP, 4))
    for band in BANDS[1:]:
        rows[band] = run_band(env, band, steps, F_CLOCK, DWELL, "", netlist_text)

    # Set the window from the band whose follower needs the most V_GS
    vl = max(window_low([row for row in rows[band] if row[0] >= low - STEP]) for band in BANDS)
    print(f"tuning: window {vl:.3f} to {vh:.3f} V", flush=True)

    # Rerun at half the clock a band whose line stops inside the window
    for band in BANDS:
        f_clock, dwell = F_CLOCK, DWELL
        for attempt in range(SLOW_PASSES):
            good = [row for row in rows[band] if row[2] is not None]
            if not good or good[-1][0] <= vl:
                break
            last = good[-1][0]
            f_clock, dwell = f_clock / 2, dwell + SETTLE
            print(f"tuning: band {band} stops below {last:.3f} V, rerun at {f_clock / 1e9:.1f} GHz",
                  flush=True)

            # Repeat the last two good steps too, because their edges no longer complete their swing
            # and read long. Start from VH, because the operating point may not converge below it.
            first = good[max(len(good) - 3, 0)][0]
            slow_steps = [vh] + [v for v in steps if v <= first + 1e-9]
            slow = run_band(env, band, slow_steps, f_clock, dwell, f"_slow{attempt + 1}", netlist_text)
            rows[band] = [row for row in good if row[0] > first + 1e-9] + slow[1:]

    # Print the curves for the loop presets
    curves = {}
    for band in BANDS:
        usable = [row for row in rows[band] if row[2] is not None]
        for v, level, delay, settled in usable:
            print(f"curve band={band} vctrl={v:.4f} vreg={level:.4f} d_ps={delay * 1e12:.1f} "
                  f"settled={int(settled)}")
        usable.sort()
        curves[band] = ([row[0] for row in usable], [row[2] for row in usable])

    # Judge the bands over the window
    summary = measure.band_summary(curves, vl, vh)
    for band in BANDS[:-1]:
        print(f"overlap band={band} with={band + 1} pct={summary['overlaps_pct'][band]:.1f}")
    band0_vh = float(np.interp(vh, *curves[0]))
    top_vl = float(np.interp(vl, *curves[BANDS[-1]]))
    vreg_vh = float(np.interp(vh, [r[0] for r in sorted(rows[0])], [r[1] for r in sorted(rows[0])]))

    # Report the slope at the lock points
    for f_lock in (2.4e9, 3.2e9):
        period = 1 / f_lock
        for band in BANDS:
            v, d = curves[band]
            if d[-1] <= period <= d[0]:
                s = log_slope(v, d, period)
                vlock = float(np.interp(period, d[::-1], v[::-1]))
                print(f"lock f_ghz={f_lock / 1e9:.1f} band={band} vctrl={vlock:.4f} "
                      f"s_per_v={s:.2f} kdl_ns_per_v={s * period * 1e9:.2f}")

    # Print the figures
    kdl = 0.0
    for v, d in curves.values():
        v, d = np.array(v), np.array(d)
        inside = (v[1:] > vl) & (v[:-1] < vh)
        if inside.any():
            kdl = max(kdl, float(np.max(np.abs(np.diff(d) / np.diff(v))[inside])))
    print(f"fmin_ghz = {summary['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {summary['fmax_ghz']:.4f}")
    print(f"overlap_pct = {summary['overlap_pct']:.2f}")
    print(f"vl_v = {vl:.4f}")
    print(f"vh_v = {vh:.4f}")
    print(f"vreg_lo_v = {VREG_LO:.4f}")
    print(f"vgs_follower_v = {vh - vreg_vh:.4f}")
    print(f"stage_band0_vh_ps = {band0_vh / 8 * 1e12:.2f}")
    print(f"stage_band3_vl_ps = {top_vl / 8 * 1e12:.2f}")
    print(f"kdl_max_ns_per_v = {kdl * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"tuning: failed, {failure}", file=sys.stderr)
        sys.exit(1)
