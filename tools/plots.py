#!/usr/bin/env python3
"""Datasheet plots from bench runs"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from parade_tap import measure, spice  # noqa: E402

CURVE = re.compile(r"^curve band=(\d) vctrl=(\S+) vreg=(\S+) d_ps=(\S+)(?: clock_ghz=(\S+))?")
TUNING_GHZ = 2.4


def tuning_plot(log, output, title):
    """Line delay against VCTRL for every band, from the curve lines of a tuning run."""
    curves = {}
    for line in Path(log).read_text().splitlines():
        found = CURVE.match(line.strip())
        if found:
            band, vctrl, _, delay, clock = found.groups()
            slow = clock is not None and float(clock) < TUNING_GHZ - 1e-3
            curves.setdefault(int(band), []).append((float(vctrl), float(delay), slow))
    if not curves:
        raise SystemExit(f"plots: no curve lines in {log}")

    # Draw points measured on a slower clock hollow
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        line, = axis.plot([v for v, _, _ in points], [d for _, d, _ in points], marker="o", markersize=3,
                          label=f"band {band}")
        slow = [(v, d) for v, d, held in points if held]
        if slow:
            axis.plot(*zip(*slow), linestyle="none", marker="o", markersize=5, markerfacecolor="white",
                      color=line.get_color())
    if any(held for points in curves.values() for _, _, held in points):
        axis.plot([], [], linestyle="none", marker="o", markersize=5, markerfacecolor="white", color="black",
                  label="slower clock")
    for ghz in (2.4, 3.2):
        axis.axhline(1000 / ghz, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("line delay P0 to P8 (ps)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def lock_plot(data, fin_ghz, output, title):
    """D - T of every cycle and VCTRL, from the waveforms of a loop run."""
    wave = spice.read_wrdata(data)
    t = wave["time"]
    period = 1e-9 / fin_ghz
    p0 = measure.diff_crossings(t, wave["v(xdut.xcore.p0)"], wave["v(xdut.xcore.n0)"])
    p8 = measure.diff_crossings(t, wave["v(xdut.xcore.p8)"], wave["v(xdut.xcore.n8)"])
    p8 = measure.edges_between(p8, p0[0] + period / 2, p0[-1] + period / 2)
    errors = measure.delay_errors(p0, p8, period)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(p8 * 1e9, errors * 1e12, marker=".", markersize=3)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("D - T (ps)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(t * 1e9, wave["v(xdut.vctrl)"], linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("VCTRL (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("tuning", "lock"))
    parser.add_argument("source", help="tuning run log, or loop.dat of a loop run")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="names the run that made the plot")
    parser.add_argument("--fin-ghz", type=float, default=3.2)
    arguments = parser.parse_args()
    if arguments.kind == "tuning":
        tuning_plot(arguments.source, arguments.output, arguments.title)
    else:
        lock_plot(arguments.source, arguments.fin_ghz, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
