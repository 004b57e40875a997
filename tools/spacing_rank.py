#!/usr/bin/env python3
"""Spacing error by device group"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "python")]

import numpy as np  # noqa: E402

import spacing as bench_spacing  # noqa: E402
from parade_tap import measure, spacing, spice  # noqa: E402


def options():
    parser = argparse.ArgumentParser(description="spacing error with one device group seeded at a time")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fin-ghz", type=float, required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--groups", default=",".join(spacing.GROUPS))
    parser.add_argument("--check", action="store_true", help="stage delay at the range ends and restorer delay instead")
    parser.add_argument("--pump", action="store_true",
                        help="static skew of each pump device offset alone, from the pump and PFD with VCTRL held")
    parser.add_argument("--vctrl", type=float, default=0.5, help="VCTRL of the --pump runs")
    parser.add_argument("--icp", type=int, default=3, help="ICP code of the --pump runs")
    parser.add_argument("--devices", default="", help="pump devices of the --pump runs, all when empty")
    return parser.parse_args()


TAPS = ["v(xcore.p0)", "v(xcore.n0)", "v(xcore.p8)", "v(xcore.n8)", "v(xcore.ck0)"]
VREG_LO = 0.25


def line_run(bench, band, vctrl, name):
    """Cold run of the unseeded line at one VCTRL: stage delay, VREG and restorer delays."""
    stop = bench_spacing.SETTLE + 2 * bench.period
    wave = bench.deck(name, band, vctrl, stop, guess=bench.pump_guess(vctrl, bench_spacing.ICP_BY_BAND[band]),
                      extra=TAPS)
    t = wave["time"]
    p0 = measure.diff_crossings(t, wave["v(xcore.p0)"], wave["v(xcore.n0)"])
    p8 = measure.diff_crossings(t, wave["v(xcore.p8)"], wave["v(xcore.n8)"])

    # The line starts from rest, so the k-th P8 edge is launched by the k-th P0 edge
    late = np.flatnonzero(p8 > bench_spacing.SETTLE)
    if late.size == 0 or late[-1] >= p0.size:
        raise ValueError(f"{name}: the line passes no edge")
    delay = float(np.mean(p8[late] - p0[late]))
    launched = p0[(p0 > bench_spacing.SETTLE) & (p0 < stop - bench.period / 2)]
    ref = measure.following_delays(launched, spacing.rising(t, wave["v(ref)"], bench.vdd / 2), bench.period)
    clock = measure.following_delays(launched, measure.crossings(t, wave["v(xcore.ck0)"], bench.vdd / 2, "fall"),
                                     bench.period)
    held = t > bench_spacing.SETTLE
    return delay / 8, float(np.mean(wave["v(vreg)"][held])), float(np.mean(ref)), float(np.mean(clock))


def check(bench, corner):
    """Band 0 at VH at ss_cold, band 3 at VREG_LO at ff_hot, restorer delays at the search threshold."""
    vh = bench.vdd - bench_spacing.VH_MARGIN
    if corner == "ss_cold":
        stage, vreg, ref, clock = line_run(bench, 0, vh, "check_band0_vh")
        print(f"check: band 0 at VH {vh:.4f} V, VREG {vreg:.4f} V, stage {stage * 1e12:.2f} ps (at most 35)")
    if corner == "ff_hot":
        rows = [line_run(bench, 3, vctrl, f"check_band3_{k}") for k, vctrl in enumerate((0.39, 0.42))]
        stages = [row[0] for row in rows]
        vregs = [row[1] for row in rows]
        stage = float(np.exp(np.interp(VREG_LO, vregs, np.log(stages))))
        print(f"check: band 3 VREG {vregs[0]:.4f} and {vregs[1]:.4f} V, stage {stages[0] * 1e12:.2f} and "
              f"{stages[1] * 1e12:.2f} ps, at VREG_LO {stage * 1e12:.2f} ps (at least 57)")
    ladder = bench.thresholds()[0]
    band = 0 if corner == "ss_cold" else 2
    stage, vreg, ref, clock = line_run(bench, band, ladder, "check_restorer")
    print(f"check: band {band} at VREFSR {ladder:.4f} V, VREG {vreg:.4f} V, stage {stage * 1e12:.2f} ps, "
          f"P0 to REF {ref * 1e12:.2f} ps, P0 to sampler clock {clock * 1e12:.2f} ps")


# Pump runs: REF and FB in phase after one arming pulse of FB, charge into VCTRL over one period
PUMP_EDGE = 20e-12
PUMP_ARM = 60e-12
PUMP_FIRST = 300e-12
PUMP_CYCLES = (5, 8)
PUMP_SKEW = 4e-12


# Solver options tried in turn, because a few single offsets in the code gates stop the operating point
PUMP_OPTIONS = (".options method=trap rshunt=1e9 klu", ".options method=trap rshunt=1e8 gmin=1e-11 itl1=1000 klu")


def pump_deck(bench, name, icp, vctrl, offsets, skew=0.0, options=None):
    """Charge into VCTRL over the periods around two later REF edges, pump and PFD only."""
    vdd, period = bench.vdd, bench.period
    copies = []
    pump = spacing.seeded_copy(bench.cells, "pt_cp", "xcp", offsets, {"pt_cp"}, copies) if offsets else "pt_cp"
    stop = PUMP_FIRST + (max(PUMP_CYCLES) + 1) * period

    def clock(delay, arm):
        points = [(0.0, 0.0)]
        if arm:
            points += [(PUMP_FIRST - PUMP_ARM - PUMP_EDGE, 0.0), (PUMP_FIRST - PUMP_ARM, vdd)]
        cycle = 0
        while PUMP_FIRST + cycle * period < stop:
            rise = PUMP_FIRST + cycle * period + (delay if cycle else 0.0)
            if not (arm and cycle == 0):
                points += [(rise, 0.0), (rise + PUMP_EDGE, vdd)]
            points += [(rise + period / 2, vdd), (rise + period / 2 + PUMP_EDGE, 0.0)]
            cycle += 1
        return " ".join(f"{t:.5e} {v:g}" for t, v in points)

    lines = [
        f"* pump {name}",
        f'.include "{bench.env["header"]}"',
        f'.include "{bench.env["netlist"]}"',
        *copies,
        f"Vdd vdd 0 {vdd:g}",
        f"Vicp0 icp0 0 {vdd * (icp & 1):g}",
        f"Vicp1 icp1 0 {vdd * (icp >> 1 & 1):g}",
        f"Vpden pden 0 {vdd:g}",
        f"Vref ref 0 pwl({clock(0.0, False)})",
        f"Vfb fb 0 pwl({clock(skew, True)})",
        "Xbias vbn vbp vdd 0 pt_bias",
        "Xpfd ref fb pden inc incb dec decb vdd 0 pt_pfd",
        f"Xcp inc incb dec decb 0 icp0 icp1 vbn vbp vctrl vdd 0 {pump}",
        f"Vctrl vctrl 0 {vctrl:.5f}",
        *(f"Cw{node} {node} 0 {{0.15f*wire}}" for node in ("inc", "incb", "dec", "decb", "vbn", "vbp")),
        # Start the pump idle, since the PFD flops have no defined operating point
        f".ic v(inc)=0 v(dec)=0 v(incb)={vdd:g} v(decb)={vdd:g}",
        "OPTIONS",
        ".control",
        f"tran 1p {stop:.5e} 0 1p",
    ]
    for cycle in PUMP_CYCLES:
        centre = PUMP_FIRST + cycle * period
        lines += [f"meas tran q{cycle} integ i(vctrl) from={centre - period / 2:.5e} to={centre + period / 2:.5e}",
                  f"print q{cycle}"]
    lines += ["meas tran idle_first find v(xcp.vidle) at=1p",
              f"meas tran idle_last find v(xcp.vidle) at={stop - 1e-12:.5e}",
              "print idle_first idle_last", "echo RUN_COMPLETE", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    for options in (options,) if options else PUMP_OPTIONS:
        try:
            found = spice.values(spice.run(text.replace("OPTIONS", options), bench.folder, name, minutes=2))
            break
        except spice.SimulationError as failure:
            print(f"pump: {failure}", flush=True)
    else:
        raise spice.SimulationError(f"{name}: no operating point with any solver options")
    missing = [f"q{cycle}" for cycle in PUMP_CYCLES if f"q{cycle}" not in found]
    if missing:
        raise ValueError(f"{name}: no {', '.join(missing)}")
    print(f"pump: {name} idle node {1e3 * (found['idle_first'] - vctrl):+.1f} mV from VCTRL at the start, "
          f"{1e3 * (found['idle_last'] - vctrl):+.1f} mV at the end", flush=True)
    return options, [found[f"q{cycle}"] for cycle in PUMP_CYCLES]


def pump_table(bench, icp, vctrl, seeds, names=()):
    """Skew that each pump device's one-sigma offset needs for zero charge, and the seeds' sum of them."""
    options, nominal = pump_deck(bench, "pump_nominal", icp, vctrl, None)
    nominals = {options: nominal}
    shifted = pump_deck(bench, "pump_skew", icp, vctrl, None, PUMP_SKEW)[1]
    gain = (shifted[-1] - nominal[-1]) / PUMP_SKEW
    print(f"pump: nominal charge {nominal[0] * 1e15:+.4f} and {nominal[-1] * 1e15:+.4f} fC, "
          f"{gain * 1e3:.4f} fC/ps, static {-nominal[-1] / gain * 1e12:+.2f} ps", flush=True)
    pump_devices = [device for device in bench.devices if device[1] == "pt_cp" and (not names or device[2] in names)]
    rows = []
    left_out = []
    for path, cell, device, fins in pump_devices:
        sigma = spacing.SIGMA_FIN_V / fins ** 0.5
        # Compare with a nominal run on the same solver options, because the shunt moves the idle node
        try:
            used, charge = pump_deck(bench, f"pump_{device}", icp, vctrl, {path: sigma})
            if used not in nominals:
                nominals[used] = pump_deck(bench, "pump_nominal_retry", icp, vctrl, None, options=used)[1]
        except spice.SimulationError as failure:
            print(f"pump: {device} left out, {failure}", flush=True)
            left_out.append(device)
            continue
        nominal = nominals[used]
        skew = -(charge[-1] - nominal[-1]) / gain
        settling = -(charge[0] - nominal[0]) / gain
        rows.append((device, fins, sigma, skew))
        print(f"pump: {device} {fins} fins, {sigma * 1e3:.2f} mV, {skew * 1e12:+.3f} ps "
              f"({settling * 1e12:+.3f} ps three periods earlier)", flush=True)

    # Print the devices by share, and the linear sum over the bench's seeds
    total = sum(row[3] ** 2 for row in rows)
    print(f"Pump static skew sigma {total ** 0.5 * 1e12:.2f} ps at ICP {icp}, VCTRL {vctrl:.3f} V"
          + (f", without {', '.join(left_out)}, whose runs failed." if left_out else "."))
    print("| Device | Fins | Skew for one sigma (ps) | Share of variance (%) |")
    print("|---|---|---|---|")
    for device, fins, sigma, skew in sorted(rows, key=lambda row: -abs(row[3])):
        print(f"| {device} | {fins} | {skew * 1e12:+.2f} | {100 * skew ** 2 / total:.1f} |")
    sensitivity = {f"xcp.{device}": skew / sigma for device, fins, sigma, skew in rows}
    for seed in seeds:
        offsets = spacing.draw_offsets(bench.devices, seed, ("pump",))
        linear = sum(sensitivity[path] * value for path, value in offsets.items() if path in sensitivity)
        print(f"pump: seed {seed} linear static skew {linear * 1e12:+.2f} ps", flush=True)


def main():
    args = options()
    env = bench_spacing.environment(args)
    groups = [group for group in args.groups.split(",") if group]
    seeds = bench_spacing.SEEDS[:args.seeds]
    bench = bench_spacing.Bench(env, groups)
    if args.check:
        check(bench, args.corner)
        return
    if args.pump:
        pump_table(bench, args.icp, args.vctrl, seeds, [name for name in args.devices.split(",") if name])
        return
    search = bench_spacing.Search(bench)

    # Seed one group at a time with the same seeds, then every group together
    rows = []
    baseline = bench_spacing.summary({1: search.seed(1, ())})
    print(f"rank: no offsets, spacing sigma {baseline['sigma'] * 1e12:.2f} ps, worst {baseline['worst'] * 1e12:.2f} ps",
          flush=True)
    runs = [(group, (group,)) for group in groups]
    if len(groups) > 1:
        runs.append(("all", tuple(groups)))
    for label, seeded in runs:
        print(f"rank: {label}, {len(seeds)} seeds", flush=True)
        results = {seed: search.seed(seed, seeded) for seed in seeds}
        figures = bench_spacing.summary(results)
        rows.append((label, figures))
        print(f"rank: {label} sigma {figures['sigma'] * 1e12:.2f} ps, worst {figures['worst'] * 1e12:.2f} ps, "
              f"static sigma {figures['static_sigma'] * 1e12:.2f} ps", flush=True)

    # Print the table with each group's share of the variance that the offsets add
    added = {label: max(figures["sigma"] ** 2 - baseline["sigma"] ** 2, 0.0) for label, figures in rows}
    total = sum(value for label, value in added.items() if label != "all") or 1.0
    print(f"Without offsets the spacing errors have a spread of {baseline['sigma'] * 1e12:.2f} ps and a worst of "
          f"{baseline['worst'] * 1e12:.2f} ps.")
    print(f"| Group | Spacing sigma (ps) | Share of variance (%) | Worst of {len(seeds)} seeds (ps) "
          f"| Restored D - T sigma (ps) |")
    print("|---|---|---|---|---|")
    for label, figures in rows:
        share = "" if label == "all" else f"{100 * added[label] / total:.0f}"
        print(f"| {label} | {figures['sigma'] * 1e12:.2f} | {share} | {figures['worst'] * 1e12:.2f} "
              f"| {figures['static_sigma'] * 1e12:.2f} |")


if __name__ == "__main__":
    main()
