#!/usr/bin/env python3
"""Tuning curve plots for the datasheet"""

import argparse
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

from parade_tap import tuning  # noqa: E402

PERIODS_PS = {2.4: 1000 / 2.4, 3.2: 1000 / 3.2}
TICKS_PS = (100, 150, 200, 300, 500, 700, 1000, 1500, 2000, 3000, 5000)


def load(folder):
    folder = Path(folder)
    curves, clocks = tuning.read_curves(folder / "tuning_curves.csv")
    windows = {int(row["band"]): row for row in tuning.read_table(folder / "tuning_windows.csv",
                                                                   tuning.WINDOW_COLUMNS)}
    missing = sorted(set(curves) - set(windows))
    if missing:
        raise ValueError(f"{folder}: no window for bands {missing}")
    return curves, clocks, windows


def plot(folder, output, title):
    curves, clocks, windows = load(folder)
    print(f"plot_tuning: {len(curves)} bands from {folder}", flush=True)

    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for band, (v, d) in sorted(curves.items()):
        low, high = windows[band]["accepted_low_v"], windows[band]["accepted_high_v"]
        delay_ps = d * 1e12
        label = f"band {band}, {clocks[band] / 1e9:.2f} GHz clock"
        if windows[band]["vctrl_shift_v"]:
            label += f", shifted {windows[band]['vctrl_shift_v'] * 1e3:.0f} mV"
        line, = axis.plot(v, delay_ps, linewidth=0.8, marker="o", markersize=2.5, label=label)

        # Draw the part that the search accepts in bold
        inside = (v >= low) & (v <= high)
        low_ps, high_ps = (tuning.log_delay_at((v, d), x) * 1e12 for x in (low, high))
        axis.plot([low] + list(v[inside]) + [high], [low_ps] + list(delay_ps[inside]) + [high_ps],
                  color=line.get_color(), linewidth=2.4, solid_capstyle="butt")

    # Mark the input periods and the control window
    for ghz, period in PERIODS_PS.items():
        axis.axhline(period, color="grey", linewidth=0.8, linestyle="--")
        axis.annotate(f"{ghz} GHz", (1.0, period), xycoords=("axes fraction", "data"), xytext=(-2, 2),
                      textcoords="offset points", ha="right", fontsize=7, color="grey")
    first = windows[min(windows)]
    for name, key in (("VL", "vl_v"), ("VH", "vh_v")):
        axis.axvline(first[key], color="black", linewidth=0.6, linestyle=":")
        axis.annotate(name, (first[key], 1.0), xycoords=("data", "axes fraction"), xytext=(2, -9),
                      textcoords="offset points", fontsize=7)

    axis.plot([], [], color="black", linewidth=2.4, label="window the search accepts")
    axis.set_yscale("log")
    bottom, top = axis.get_ylim()
    axis.set_yticks([tick for tick in TICKS_PS if bottom <= tick <= top])
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("line delay P0 to P8 (ps)")
    axis.set_title("\n".join(textwrap.wrap(title, 80)), fontsize=7)
    axis.legend(fontsize=6.5, loc="upper right", bbox_to_anchor=(1.0, 0.93))
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"plot_tuning: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the tuning bench, holding tuning_curves.csv and tuning_windows.csv")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="names the run that made the plot")
    arguments = parser.parse_args()
    try:
        plot(arguments.folder, arguments.output, arguments.title)
    except ValueError as failure:
        raise SystemExit(f"plot_tuning: {failure}")


if __name__ == "__main__":
    main()
