#!/usr/bin/env python3
"""Spacing error by device group"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "python")]

import numpy as np  # noqa: E402

import spacing as bench_spacing  # noqa: E402
from parade_tap import measure, spacing  # noqa: E402


def options():
    parser = argparse.ArgumentParser(description="spacing error with one device group seeded at a time")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fin-ghz", type=float, required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--groups", default=",".join(spacing.GROUPS))
    parser.add_argument("--check", action="store_true", help="stage delay at the range ends and restorer delay instead")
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


def main():
    args = options()
    env = bench_spacing.environment(args)
    groups = [group for group in args.groups.split(",") if group]
    seeds = bench_spacing.SEEDS[:args.seeds]
    bench = bench_spacing.Bench(env, groups)
    if args.check:
        check(bench, args.corner)
        return
    search = bench_spacing.Search(bench)

    # Seed one group at a time with the same seeds, then every group together
    rows = []
    baseline = bench_spacing.summary({1: search.seed(1, ())})
    print(f"rank: no offsets, spacing sigma {baseline['sigma'] * 1e12:.2f} ps, worst {baseline['worst'] * 1e12:.2f} ps",
          flush=True)
    for label, seeded in [(group, (group,)) for group in groups] + [("all", tuple(groups))]:
        print(f"rank: {label}, {len(seeds)} seeds", flush=True)
        results = {seed: search.seed(seed, seeded) for seed in seeds}
        figures = bench_spacing.summary(results)
        rows.append((label, figures))
        print(f"rank: {label} sigma {figures['sigma'] * 1e12:.2f} ps, worst {figures['worst'] * 1e12:.2f} ps, "
              f"static sigma {figures['static_sigma'] * 1e12:.2f} ps", flush=True)

    # Print the table with each group's share of the variance that the offsets add
    added = {label: max(figures["sigma"] ** 2 - baseline["sigma"] ** 2, 0.0) for label, figures in rows}
    total = sum(value for label, value in added.items() if label != "all")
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
