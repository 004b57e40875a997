#!/usr/bin/env python3
"""Wire study"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

sys.path.insert(0, str(ROOT / "tools"))

from parade_tap import margins  # noqa: E402
from results_table import TableError, replace_block  # noqa: E402

CONFIG = ROOT / "signoff" / "parade_tap.toml"
BEGIN = "<!-- wire study: begin -->"
END = "<!-- wire study: end -->"
WIRE = "wire"


class StudyError(Exception):
    pass


def benches(config=CONFIG):
    """Benches that carry wire loads, and the others with the reason they are left out."""
    run, left = [], []
    for bench in tomllib.loads(Path(config).read_text())["bench"]:
        if not bench.get("cell"):
            left.append((bench["name"], "no analog cell, so no wire load"))
        elif "deck" in bench and "wire" not in (ROOT / bench["deck"]).read_text():
            left.append((bench["name"], "a DC deck whose nets carry no wire load"))
        else:
            run.append(bench["name"])
    return run, left


def point_key(where):
    """The point of a values.csv 'where' without its wire setting."""
    words = where.split()
    if not words:
        raise StudyError("empty point")
    return " ".join(word for word in words if not word.startswith(f"{WIRE}="))


def wire_of(where):
    for word in where.split()[1:]:
        if word.startswith(f"{WIRE}="):
            return float(word.split("=", 1)[1])
    return 1.0


def pair(base, doubled):
    """(row, point, figure at wire 1, figure at wire 2) for every row and point of either run."""
    first = {}
    for entry in base:
        if wire_of(entry["where"]) != 1.0:
            raise StudyError(f"{entry['row']} at {entry['where']} is not at wire = 1")
        first[(entry["row"], point_key(entry["where"]))] = entry["value"]
    second = {}
    for entry in doubled:
        if wire_of(entry["where"]) != 2.0:
            raise StudyError(f"{entry['row']} at {entry['where']} is not at wire = 2")
        second[(entry["row"], point_key(entry["where"]))] = entry["value"]
    keys = list(first) + [key for key in second if key not in first]
    return [(row, point, first.get((row, point)), second.get((row, point))) for row, point in keys]


def limit_text(limit):
    unit = f" {limit['unit']}" if limit["unit"] else ""
    bounds = []
    if limit["min"] is not None:
        bounds.append(f"at least {limit['min']:g}{unit}")
    if limit["max"] is not None:
        bounds.append(f"at most {limit['max']:g}{unit}")
    return " and ".join(bounds)


def is_zero(limit):
    return not limit["min"] and not limit["max"]


def share(value, limit):
    return margins.margin(value, limit["min"], limit["max"])


def distance(value, limit):
    """Margin in the row's unit, for a limit of zero."""
    sides = []
    if limit["min"] is not None:
        sides.append(value - limit["min"])
    if limit["max"] is not None:
        sides.append(limit["max"] - value)
    return min(sides)


def margin_text(value, limit):
    if value is None:
        return ""
    if is_zero(limit):
        return f"{distance(value, limit):+g}"
    return f"{100 * share(value, limit):+.1f} %"


def moved(pairs, limits):
    """(row, point, change of margin in points of a percent) where both runs gave a figure, stretch rows left out."""
    changes = []
    for row, point, first, second in pairs:
        if first is None or second is None:
            continue
        limit = limits[row]
        if is_zero(limit) or limit["stretch"]:
            continue
        change = 100 * (share(second, limit) - share(first, limit))
        changes.append((row, point, change))
    return changes


def report(pairs, limits, base_run, doubled_run, left):
    lines = [f"Written by tools/wire_study.py from the values.csv of {base_run} (wire = 1) and of {doubled_run} "
             "(wire = 2), both on the schematic. A margin is the distance to the limit as a share of the limit, "
             "positive when the row is met, and in the row's unit where the limit is zero.", "",
             "| Row | Limit | Point | wire = 1 | wire = 2 | Margin at 1 | Margin at 2 | Moved |",
             "|---|---|---|---|---|---|---|---|"]
    for row, point, first, second in pairs:
        if row not in limits:
            raise StudyError(f"row {row} is not in the limits")
        limit = limits[row]
        change = ""
        if first is not None and second is not None:
            if is_zero(limit):
                change = f"{distance(second, limit) - distance(first, limit):+.4g}"
            else:
                change = f"{100 * (share(second, limit) - share(first, limit)):+.1f} points"
        cells = ["" if value is None else f"{value:.4g}" for value in (first, second)]
        lines.append(f"| {row} | {limit_text(limit)} | {point} | {cells[0]} | {cells[1]} | "
                     f"{margin_text(first, limit)} | {margin_text(second, limit)} | {change} |")
    if left:
        lines += ["", "Benches not run at wire = 2: " + "; ".join(f"{name} ({reason})" for name, reason in left) + "."]
    return "\n".join(lines) + "\n"


def plot(changes, path, title, count=10):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not changes:
        raise StudyError("no margin to plot")
    # Keep the point of each row that moved most
    by_row = {}
    for row, point, change in changes:
        if row not in by_row or abs(change) > abs(by_row[row][2]):
            by_row[row] = (row, point, change)
    largest = sorted(by_row.values(), key=lambda item: abs(item[2]), reverse=True)[:count][::-1]
    figure, axes = plt.subplots(figsize=(7.2, 0.34 * len(largest) + 1.4), dpi=100)
    axes.barh(range(len(largest)), [item[2] for item in largest],
              color=["tab:red" if item[2] < 0 else "tab:green" for item in largest])
    axes.set_yticks(range(len(largest)), [f"{row}, {point}" for row, point, _ in largest], fontsize=7)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("margin moved at wire = 2 (points of a percent of the limit)", fontsize=8)
    axes.set_title(title, fontsize=8, wrap=True)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run every bench with wire loads at wire = 2")
    run.add_argument("--out", required=True)
    run.add_argument("-j", "--jobs", type=int, default=2)
    table = commands.add_parser("report", help="write the table and the plot from two runs")
    table.add_argument("--base", required=True, help="spec/values.csv of a run at wire = 1")
    table.add_argument("--base-run", required=True, help="name of that run")
    table.add_argument("--doubled", required=True, help="spec/values.csv of the run at wire = 2")
    table.add_argument("--doubled-run", required=True, help="name of that run")
    table.add_argument("--doc", required=True)
    table.add_argument("--plot", required=True)
    args = parser.parse_args(argv)

    names, left = benches()
    if args.command == "run":
        for name, reason in left:
            print(f"wire_study: {name} left out, {reason}")
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *names, "--at", f"{WIRE}=2",
                   "-j", str(args.jobs), "--out", args.out]
        print("wire_study: " + " ".join(command), flush=True)
        return subprocess.run(command, cwd=ROOT).returncode

    try:
        limits = margins.read_limits(CONFIG)
        pairs = pair(margins.read_values(args.base), margins.read_values(args.doubled))
        block = report(pairs, limits, args.base_run, args.doubled_run, left)
        doc = Path(args.doc)
        doc.write_text(replace_block(doc.read_text(), block, BEGIN, END))
        print(f"wire_study: wrote {len(pairs)} points into {doc}")
        plot(moved(pairs, limits), args.plot, f"Wire study, {args.doubled_run} against {args.base_run} (schematic)")
        print(f"wire_study: drew {args.plot}")
    except (StudyError, TableError, margins.MarginError, OSError) as error:
        print(f"wire_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
