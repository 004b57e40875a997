#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from parade_tap import margins  # noqa: E402

LIMITS = ROOT / "signoff" / "parade_tap.limits.toml"
CONFIG = ROOT / "signoff" / "parade_tap.toml"
BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
ROWS_BEGIN = "<!-- rows: begin -->"
ROWS_END = "<!-- rows: end -->"
CORNERS = ("tt", "ss_cold", "ff_hot")
FREQUENCIES = ("2.4", "3.2")
CI_CPU = re.compile(r"^ci: CPU used (\d+) core-minutes \(aim \d+, limit \d+\), wall (\d+) minutes\s*$")

# Where a bench's figures come from, where the netlist column does not say it
BENCH_SOURCE = {
    "model": "model fitted to the schematic",
    "logic": "RTL with the model fitted to the schematic",
    "reset": "RTL",
    "flow": "routed block, RC extraction, kit Liberty",
}


class TableError(Exception):
    pass


def read_values(path):
    """Rows of values.csv as (row, corner, settings, value, unit, netlist), in file order."""
    try:
        entries = margins.read_values(path)
    except (margins.MarginError, OSError) as error:
        raise TableError(str(error)) from None
    values = []
    seen = set()
    for entry in entries:
        key = (entry["row"], entry["where"])
        if key in seen:
            raise TableError(f"{path}: {entry['row']} at {entry['where']} is given twice")
        seen.add(key)
        corner, settings = parse_where(entry["where"], f"{path}: {entry['row']}")
        values.append((entry["row"], corner, settings, entry["value"], entry["unit"], entry["netlist"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def parse_where(where, place):
    words = where.split()
    if not words or "=" in words[0]:
        raise TableError(f"{place}: no corner in {where!r}")
    settings = {}
    for word in words[1:]:
        match = re.fullmatch(r"([a-z_]+)=([-+0-9.eE]+)", word)
        if not match:
            raise TableError(f"{place}: setting {word!r} is not NAME=NUMBER")
        settings[match.group(1)] = match.group(2)
    return words[0], settings


def read_ci_cpu(path):
    """Core-minutes and wall minutes from the CPU line that .ci/run printed in its log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = [CI_CPU.match(line.strip()) for line in path.read_text(errors="replace").splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} CPU lines of .ci/run, expected one")
    return int(found[0].group(1)), int(found[0].group(2))


def read_limits(path=LIMITS, config=CONFIG):
    """Rows of the locked limits and the project's own rows of its configuration."""
    rows = {}
    for source in (path, config):
        for spec in tomllib.loads(Path(source).read_text()).get("spec", []):
            if spec["name"] in rows:
                raise TableError(f"{source}: row {spec['name']} is given twice")
            rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "max" in spec:
        return f"at most {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    raise TableError(f"row {spec['name']} has no limit")


def number_text(value):
    return f"{value:.4g}"


def tables(values, limits, run, cpu=None):
    """Markdown of the rows at the six points, the rows by corner, and the rows at other points."""
    grid = {}
    by_corner = {}
    others = []
    order = []
    for row, corner, settings, value, unit, netlist in values:
        if row not in limits:
            raise TableError(f"row {row} is not in the limits")
        if row not in order:
            order.append(row)
        if set(settings) == {"fin_ghz"} and corner in CORNERS and settings["fin_ghz"] in FREQUENCIES:
            grid.setdefault(row, {})[(corner, settings["fin_ghz"])] = (value, netlist)
        elif not settings and corner in CORNERS:
            by_corner.setdefault(row, {})[corner] = (value, netlist)
        else:
            where = " ".join([corner] + [f"{name}={text}" for name, text in settings.items()])
            others.append((row, where, value, netlist))

    def name(row):
        return f"{row} (stretch)" if limits[row].get("stretch") else row

    def cell(entry):
        return number_text(entry[0]) if entry else ""

    def source(row, entries):
        bench = limits[row]["figure"].split(".")[0]
        if bench in BENCH_SOURCE:
            return BENCH_SOURCE[bench]
        return ", ".join(sorted({entry[1] for entry in entries}))

    lines = [f"Figures of run {run}, written by tools/results_table.py from that run's spec/values.csv."]
    if cpu is not None:
        lines[0] += f" The run used {cpu[0]} core-minutes of CPU and {cpu[1]} minutes of wall time, as .ci/run printed."
    if grid:
        points = [(corner, frequency) for corner in CORNERS for frequency in FREQUENCIES]
        lines += ["", "| Row | Limit | " + " | ".join(f"{c} {f} GHz" for c, f in points) + " | From |",
                  "|---|---|" + "---|" * len(points) + "---|"]
        for row in order:
            if row in grid:
                entries = grid[row]
                lines.append(f"| {name(row)} | {limit_text(limits[row])} | "
                             + " | ".join(cell(entries.get(point)) for point in points)
                             + f" | {source(row, entries.values())} |")
    if by_corner:
        lines += ["", "| Row | Limit | " + " | ".join(CORNERS) + " | From |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
        for row in order:
            if row in by_corner:
                entries = by_corner[row]
                lines.append(f"| {name(row)} | {limit_text(limits[row])} | "
                             + " | ".join(cell(entries.get(corner)) for corner in CORNERS)
                             + f" | {source(row, entries.values())} |")
    if others:
        lines += ["", "| Row | Limit | Point | Figure | From |", "|---|---|---|---|---|"]
        for row, where, value, netlist in others:
            lines.append(f"| {name(row)} | {limit_text(limits[row])} | {where} | {number_text(value)} "
                         f"| {source(row, [(value, netlist)])} |")

    # Name the rows that the run gave no figure
    missing = [row for row in limits if row not in order]
    if missing:
        lines += ["", "Rows with no figure in this run: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def worst(entries, spec):
    """The entry of least margin, with that margin as a share of the limit or in the row's unit."""
    low, high = spec.get("min"), spec.get("max")

    def key(entry):
        if low or high:
            return margins.margin(entry[3], low, high)
        sides = []
        if low is not None:
            sides.append(entry[3] - low)
        if high is not None:
            sides.append(high - entry[3])
        return min(sides)

    chosen = min(entries, key=key)
    return chosen, key(chosen)


def rows_table(values, limits, run):
    """Markdown of every row with its worst figure, the point of it, its margin and whether it is met."""
    by_row = {}
    for entry in values:
        if entry[0] not in limits:
            raise TableError(f"row {entry[0]} is not in the limits")
        by_row.setdefault(entry[0], []).append(entry)
    lines = [f"Worst figure of every row in run {run}, written by tools/results_table.py from that run's "
             "spec/values.csv. The margin is the distance to the limit as a share of the limit, or in the row's "
             "unit where the limit is zero, and is negative where the row is missed.", "",
             "| Row | What it holds | Limit | Worst | At | Margin | Status | From |",
             "|---|---|---|---|---|---|---|---|"]
    for row, spec in limits.items():
        about = spec.get("about", "")
        if row not in by_row:
            lines.append(f"| {row} | {about} | {limit_text(spec)} |  |  |  | no figure |  |")
            continue
        entry, share = worst(by_row[row], spec)
        row_name, corner, settings, value, unit, netlist = entry
        where = " ".join([corner] + [f"{name}={text}" for name, text in settings.items()])
        zero = not spec.get("min") and not spec.get("max")
        margin_text = f"{share:+.4g}" if zero else f"{100 * share:+.1f} %"
        status = ("met" if share >= 0 else "missed") if not spec.get("stretch") else \
            ("stretch aim met" if share >= 0 else "stretch aim not met")
        bench = spec["figure"].split(".")[0]
        source = BENCH_SOURCE.get(bench, netlist)
        lines.append(f"| {row} | {about} | {limit_text(spec)} | {number_text(value)} | {where} | {margin_text} "
                     f"| {status} | {source} |")
    return "\n".join(lines) + "\n"


def replace_block(text, block, begin=BEGIN, end=END):
    """Text with the block between its begin and end markers replaced."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the document must hold one {begin} and one {end} after it")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the sign-off run")
    parser.add_argument("--run", required=True, help="name of the run, as the README cites it")
    parser.add_argument("--ci-log", required=True, help="output of .ci/run for that run, with its CPU line")
    parser.add_argument("--readme", help="README to rewrite between its markers; without it the table is printed")
    parser.add_argument("--datasheet", help="datasheet whose table of rows is rewritten between its markers")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        limits = read_limits(args.limits)
        block = tables(values, limits, args.run, read_ci_cpu(args.ci_log))
        if args.datasheet:
            datasheet = Path(args.datasheet)
            datasheet.write_text(replace_block(datasheet.read_text(), rows_table(values, limits, args.run),
                                               ROWS_BEGIN, ROWS_END))
            print(f"results_table: wrote the rows of {datasheet} from {args.values}")
        if args.readme:
            readme = Path(args.readme)
            readme.write_text(replace_block(readme.read_text(), block))
            print(f"results_table: wrote {readme} from {args.values}")
        else:
            sys.stdout.write(block)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
