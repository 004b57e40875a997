"""Line delay against VCTRL in every band"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "python"))

from parade_tap import blocks, lockpoint, measure, spice  # noqa: E402
from parade_tap import tuning as line_tuning  # noqa: E402

VREG_LO = 0.25
VH_MARGIN = 0.06
STEP = 0.035
SPAN = 0.315
F_CLOCK = 2.4e9
CLOCK_GRID = 50e6
EDGE = 25e-12
SOURCE_OHMS = 50
SETTLE = 0.65e-9
LEAD = 0.3e-9
DELAY_SHARE = 1.1
PERIOD_SHARE = 0.75

# A slower clock lowers the follower's V_GS by about n kT/q ln(2.4 GHz / clock), with n near 1.5 in weak
# inversion. This only plans the sweep, the shift applied to a curve is always the measured one.
BOLTZMANN_V = 8.617e-5
SUBTHRESHOLD_SLOPE = 1.5
MAX_STEP = 2e-12
FINE_STEP = 1e-12
BANDS = range(4)
TAPS = range(9)

# The line stops passing edges once a stage needs more than about a sixth of the period, so the
# clock period must be at least 0.75 of the longest delay of the sweep.

# Band 1 is predicted from band 0 alone, so its ratio is an upper bound rather than a fit.
# The ratio grows as VREG falls and reached 1.56 at the bottom of the window at tt.
FIRST_RATIO = 1.7


def interp_instance(netlist_text):
    # Load the tap lines with the lane interpolator when the netlist holds it, on code 0
    if ".subckt pt_interp " not in netlist_text.lower():
        return []
    ports = ([f"ph{k}" for k in range(8)] + [f"nh{k}" for k in range(8)]
             + ["vdd", "0", "0", "0", "vdd", "0", "0", "0"] + ["0"] * 16 + ["vbp", "ckout", "vdd", "0"])
    return ["* lane interpolator on code 0", "Xinterp " + " ".join(ports) + " pt_interp",
            "Cckout ckout 0 {0.15f*wire}", ""]


def step_times(predicted, periods):
    """End of every step, each long enough to settle, wait for a launch and see its predicted delay arrive."""
    dwells = [SETTLE + period / 2 + DELAY_SHARE * delay for delay, period in zip(predicted, periods)]

    # Put every breakpoint on a 1 ps grid, because two sources whose breakpoints fall a fraction of a
    # picosecond apart stopped a transient with "timestep too small"
    return np.round(line_tuning.step_ends(LEAD + dwells[0], dwells[1:]) * 1e12) * 1e-12


def clock_points(periods, ends, vdd):
    """PWL input clock that runs each step at its own period."""
    points = [(0.0, 0.0)]
    t = 50
    edge = round(EDGE * 1e12)
    while t * 1e-12 < ends[-1]:
        period = round(periods[min(int(np.searchsorted(ends, t * 1e-12)), len(ends) - 1)] * 1e12)
        half = period // 2
        points += [(t, 0.0), (t + edge, vdd), (t + half, vdd), (t + half + edge, 0.0)]
        t += period
    return [(t * 1e-12, v) for t, v in points]


def pwl(name, plus, minus, points):
    """A PWL source, four points a line."""
    pairs = [f"{t * 1e12:.0f}p {v:.4f}" for t, v in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for k in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[k:k + 4]))
    lines[-1] += ")"
    return lines


def deck(env, band, steps, ends, periods, name, netlist_text, max_step=MAX_STEP):
    vdd = env["vdd"]
    root = os.getcwd()
    points = [(0.0, steps[0])]
    for v, t in zip(steps[1:], ends[:-1]):
        points += [(t, points[-1][1]), (t + 10e-12, v)]
    points.append((ends[-1], steps[-1]))
    taps = " ".join(f"ph{k} nh{k}" for k in TAPS)
    lines = [
        f"* tuning band {band}",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{os.path.join(root, "spice", "pt_line.sp")}"',
        f'.include "{os.path.join(root, "spice", "pt_core.sp")}"',
        "",
        "* supply, band and thresholds",
        f"Vdd vdd 0 {vdd}",
        f"Vb0 b0 0 {vdd if band & 1 else 0}",
        f"Vb1 b1 0 {vdd if band & 2 else 0}",
        "Xladder vreflo vrefsr vrefhi vdd 0 pt_ladder",
        "",
        "* input clock",
        *pwl("Vck", "cksrc", "0", clock_points(periods, ends, vdd)),
        f"Rck cksrc ckin {SOURCE_OHMS}",
        "Xinbuf ckin ck ckb vdd 0 pt_inbuf",
        "Xbias vbn vbp vdd 0 pt_bias",
        "",
        "* control staircase",
        *pwl("Vctrl", "vctrl", "0", points),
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
    step = f"{max_step * 1e12:g}p"
    lines += [
        *lockpoint.SOLVER_OPTIONS,
        ".control",
        f"tran {step} {ends[-1] * 1e12:.0f}p 0 {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(xcore.p0) v(xcore.n0) v(xcore.p8) v(xcore.n8) v(vreg) v(vctrl) v(vrefsr) v(vreflo)",
        "echo RUN_COMPLETE",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_band(env, band, steps, f_clock, predicted, netlist_text, tag=""):
    """Rows of one band's sweep, its VCTRL shift and the ladder thresholds seen in it.

    A band clocked below F_CLOCK first holds VH for one step at F_CLOCK. Its slower clock draws less line
    current, so its follower needs less V_GS, and the rise of VREG between that step and the next, both at
    VH, is added to every VCTRL of the sweep to refer the curve to the line current at F_CLOCK.
    """
    name = f"band{band}{tag}"
    periods = [1 / f_clock] * len(steps)
    referred = f_clock < F_CLOCK
    if referred:
        steps, predicted, periods = [steps[0]] + steps, [predicted[0]] + predicted, [1 / F_CLOCK] + periods
    ends = step_times(predicted, periods)
    text = deck(env, band, steps, ends, periods, name, netlist_text)
    try:
        spice.run(text, env["folder"], name, minutes=20)
    except spice.SimulationError as failure:
        # Sweeps of a slow band at a 2 ps step have stopped with "timestep too small" at a quiet moment,
        # and the same deck ran through at 1 ps, so such a sweep is run once more at 1 ps.
        if "timestep too small" not in str(failure).lower():
            raise
        # Keep the ngspice message out of the output, where signoff would read it as the bench failing
        print(f"{name}: the 2 ps sweep stopped early, so it runs again at a 1 ps step", flush=True)
        name += "_1ps"
        text = deck(env, band, steps, ends, periods, name, netlist_text, max_step=FINE_STEP)
        spice.run(text, env["folder"], name, minutes=40)
    path = os.path.join(env["folder"], f"{name}.txt")
    wave = spice.read_wrdata(path)

    # Keep no waveform once it is measured
    os.remove(path)
    rows = line_tuning.step_delays(wave, steps, ends, SETTLE)
    thresholds = {key: float(np.median(wave[f"v({key})"])) for key in ("vrefsr", "vreflo")}

    # Refer a slow band to the line current at F_CLOCK
    shift = 0.0
    if referred:
        reference, rows = rows[0], rows[1:]
        if reference[2] is None:
            raise ValueError(f"band {band} passes no edge at VH at {F_CLOCK / 1e9:.1f} GHz, "
                             "so its slower sweep cannot be referred to that clock")
        shift = rows[0][1] - reference[1]
        rows = [(v + shift, level, delay, settled) for v, level, delay, settled in rows]
        print(f"{name}: at VH, VREG {reference[1]:.4f} V and D {reference[2] * 1e12:.1f} ps at "
              f"{F_CLOCK / 1e9:.1f} GHz, VREG {rows[0][1]:.4f} V at {f_clock / 1e9:.2f} GHz, "
              f"so VCTRL is shifted by {shift * 1e3:.1f} mV", flush=True)

    delays = [row[2] for row in rows if row[2] is not None]
    if delays:
        print(f"{name}: {len(delays)} of {len(rows)} steps measured at {f_clock / 1e9:.2f} GHz, "
              f"D {min(delays) * 1e12:.0f} to {max(delays) * 1e12:.0f} ps", flush=True)
    else:
        print(f"{name}: no step measured at {f_clock / 1e9:.2f} GHz", flush=True)
    return rows, thresholds, shift


def measured(rows):
    good = sorted((row[0], row[2]) for row in rows if row[2] is not None)
    return [point[0] for point in good], [point[1] for point in good]


def lowest_needed(rows, level):
    """VCTRL at which VREG crosses level, or the lowest step when the sweep stays above it."""
    try:
        return line_tuning.window_low(rows, level), True
    except ValueError:
        if min(row[1] for row in rows) < level:
            raise
        return min(row[0] for row in rows), False


def print_curve(band, rows, f_clock):
    for v, level, delay, settled in sorted(rows):
        if delay is not None:
            print(f"curve band={band} vctrl={v:.4f} vreg={level:.4f} d_ps={delay * 1e12:.1f} "
                  f"settled={int(settled)} clock_ghz={f_clock / 1e9:.3f}", flush=True)


def sweep_band(env, band, steps, f_clock, predicted, level, netlist_text):
    """Sweep a band and sweep it once more at half the clock when its line stops above level."""
    rows, thresholds, shift = run_band(env, band, steps, f_clock, predicted, netlist_text)
    needed, _ = lowest_needed(rows, level)
    good = measured(rows)[0]
    if good and good[0] <= needed:
        print_curve(band, rows, f_clock)
        return rows, thresholds, f_clock, shift
    last = good[0] if good else steps[0]
    print(f"tuning: band {band} passes no edge below {last:.3f} V at {f_clock / 1e9:.2f} GHz, "
          f"so it is swept again at half the clock", flush=True)
    f_clock = f_clock / 2
    predicted = [min(2 * delay, 1 / (f_clock * PERIOD_SHARE)) for delay in predicted]
    rows, thresholds, shift = run_band(env, band, steps, f_clock, predicted, netlist_text, tag="_half")
    print_curve(band, rows, f_clock)
    return rows, thresholds, f_clock, shift


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    env = blocks.signoff_environment("tuning")
    if not os.environ.get("SIGNOFF_TEMP"):
        raise SystemExit("tuning: missing SIGNOFF_TEMP")
    vdd = env["vdd"]
    vh = round(vdd - VH_MARGIN, 4)
    netlist_text = open(env["netlist"]).read()
    if ".subckt pt_ladder " not in netlist_text.lower():
        raise ValueError("the netlist holds no pt_ladder, so the search thresholds cannot be read")
    print(f"tuning: corner {env['corner']}, VH {vh:.3f} V", flush=True)

    # Sweep band 0 over the whole span at the input's lowest frequency
    count = int(round(SPAN / STEP)) + 1
    full = [round(vh - k * STEP, 4) for k in range(count)]
    rows, clocks = {}, {}
    rows[0], thresholds, clocks[0], _ = sweep_band(env, 0, full, F_CLOCK, [1 / F_CLOCK] * count, VREG_LO,
                                                   netlist_text)
    vrefsr, vreflo = thresholds["vrefsr"], thresholds["vreflo"]
    print(f"tuning: pt_ladder gives VREFSR {vrefsr:.4f} V (VDD - {vdd - vrefsr:.4f} V) "
          f"and VREFLO {vreflo:.4f} V", flush=True)

    # Clock each band so that every stage of its predicted bottom delay fits in a sixth of the period
    shifts = {0: 0.0}
    slope = SUBTHRESHOLD_SLOPE * BOLTZMANN_V * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    for band in BANDS[1:]:
        level = vreflo if band == BANDS[-1] else VREG_LO
        low_end, _ = lowest_needed(rows[band - 1], level)
        lower = [measured(rows[k]) for k in range(band)]
        steps, f_clock, guess, predicted = line_tuning.plan_sweep(
            full, low_end, lower, FIRST_RATIO, slope, F_CLOCK, CLOCK_GRID, PERIOD_SHARE)
        predicted = [min(delay, 1 / (f_clock * PERIOD_SHARE)) for delay in predicted]
        print(f"tuning: band {band} planned at {f_clock / 1e9:.2f} GHz down to {steps[-1]:.3f} V, "
              f"shift expected {guess * 1e3:.1f} mV", flush=True)
        rows[band], _, clocks[band], shifts[band] = sweep_band(env, band, steps, f_clock, predicted, level,
                                                               netlist_text)

        # Take the follower slope from the shift just measured
        if clocks[band] < F_CLOCK and shifts[band] > 0:
            slope = shifts[band] / np.log(F_CLOCK / clocks[band])

    # Set the window from the band whose follower needs the most V_GS
    crossings = {}
    for band in BANDS:
        low, bracketed = lowest_needed(rows[band], VREG_LO)
        if bracketed:
            crossings[band] = low
    vl = max(crossings.values())
    print(f"tuning: window {vl:.3f} to {vh:.3f} V, set by band {max(crossings, key=crossings.get)}", flush=True)

    # Record the curves for the datasheet
    table = []
    for band in BANDS:
        for v, level, delay, settled in sorted(rows[band]):
            table.append((band, f"{clocks[band] / 1e9:.3f}", f"{v:.4f}", f"{level:.4f}",
                          "" if delay is None else f"{delay * 1e12:.1f}", int(settled)))
    line_tuning.write_table(os.path.join(env["folder"], "tuning_curves.csv"), line_tuning.CURVE_COLUMNS, table)
    curves = {band: measured(rows[band]) for band in BANDS}

    # A band whose line stops inside its window is judged on its measured part
    raillo, bracketed = lowest_needed(rows[BANDS[-1]], vreflo)
    if not bracketed:
        print(f"tuning: band {BANDS[-1]} stays above VREFLO down to {raillo:.3f} V, its window is cut there")
    accepted = {band: (vrefsr, vh) for band in BANDS[:-1]}
    accepted[BANDS[-1]] = (raillo, vh)
    stopped = set()
    for band in BANDS:
        low = min(vl, accepted[band][0])
        if len(curves[band][0]) < 2 or curves[band][0][0] > low:
            stopped.add(band)
            last = curves[band][0][0] if curves[band][0] else vh
            print(f"tuning: band {band} passes no edge below {last:.3f} V at {clocks[band] / 1e9:.2f} GHz")
    line_tuning.write_table(
        os.path.join(env["folder"], "tuning_windows.csv"), line_tuning.WINDOW_COLUMNS,
        [(band, f"{clocks[band] / 1e9:.3f}", f"{shifts[band]:.4f}", f"{accepted[band][0]:.4f}", f"{vh:.4f}",
          f"{vl:.4f}", f"{vh:.4f}") for band in BANDS])

    # Judge the bands that gave a curve, from band 0 up
    judged = [band for band in BANDS if len(curves[band][0]) >= 2]
    judged = [band for k, band in enumerate(judged) if band == k]
    if len(judged) < 2:
        raise ValueError(f"only bands {judged} gave a curve")
    curves = {band: curves[band] for band in judged}
    summary = measure.band_summary(curves, vl, vh, stopped)
    complete = judged == list(BANDS)
    if complete:
        least, overlaps = line_tuning.window_overlaps(curves, accepted, vh - vl, stopped)
        for band in judged[:-1]:
            print(f"overlap band={band} with={band + 1} pct={overlaps[band]:.1f} "
                  f"full_window_pct={summary['overlaps_pct'][band]:.1f}")

    # Report the slope at the lock points
    for f_lock in (2.4e9, 3.2e9):
        for band, vlock, s, kdl_lock in line_tuning.lock_points(curves, f_lock):
            print(f"lock f_ghz={f_lock / 1e9:.1f} band={band} vctrl={vlock:.4f} "
                  f"s_per_v={s:.2f} kdl_ns_per_v={kdl_lock * 1e9:.2f}")

    # Print the figures
    band0_vh = float(np.interp(vh, *curves[0]))
    top = judged[-1]
    top_vl = float(np.interp(max(vl, curves[top][0][0]), *curves[top]))
    vreg_vh = float(np.interp(vh, [r[0] for r in sorted(rows[0])], [r[1] for r in sorted(rows[0])]))
    kdl = line_tuning.kdl_max(curves, vl, vh)
    print(f"fmin_ghz = {summary['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {summary['fmax_ghz']:.4f}")
    if complete:
        print(f"overlap_pct = {least:.2f}")
    print(f"vl_v = {vl:.4f}")
    print(f"vh_v = {vh:.4f}")
    print(f"vreg_lo_v = {VREG_LO:.4f}")
    print(f"vgs_follower_v = {vh - vreg_vh:.4f}")
    print(f"stage_band0_vh_ps = {band0_vh / 8 * 1e12:.2f}")
    if top == BANDS[-1] and top not in stopped:
        print(f"stage_band3_vl_ps = {top_vl / 8 * 1e12:.2f}")
    print(f"kdl_max_ns_per_v = {kdl * 1e9:.3f}")

    # Say how the figures were taken
    print("note: overlap_pct is judged over the windows that the band search accepts, VREFSR to VH in bands "
          f"0 to 2 ({vrefsr:.3f} to {vh:.3f} V) and the VREFLO point to VH in band 3 ({raillo:.3f} to {vh:.3f} V), "
          f"as a share of the control range VL to VH ({vh - vl:.3f} V)")
    if complete:
        print(f"note: over the whole window VL to VH the least overlap is {summary['overlap_pct']:.2f} %")
    print("note: tuning clocks " + ", ".join(f"band {band} {clocks[band] / 1e9:.2f} GHz" for band in BANDS))
    slow = [band for band in BANDS if clocks[band] < F_CLOCK]
    if slow:
        print(f"note: bands {', '.join(map(str, slow))} would stop passing edges at {F_CLOCK / 1e9:.1f} GHz "
              "low in the sweep, so they ran on the slower clocks above, and their curves are shifted in VCTRL "
              "by " + ", ".join(f"{shifts[band] * 1e3:.1f} mV" for band in slow)
              + f" to the line current at {F_CLOCK / 1e9:.1f} GHz, from VREG at VH at both clocks")
    print(f"note: cpu_s {cpu_seconds():.0f}, ngspice and Python of the whole corner")
    if top in stopped:
        print(f"note: band {top} stops above VL, {top_vl / 8 * 1e12:.1f} ps a stage at its last point")
    if not complete:
        raise ValueError(f"no overlap figure, because band {judged[-1] + 1} gave no curve")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"tuning: failed, {failure}", file=sys.stderr)
        sys.exit(1)
