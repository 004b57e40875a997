#!/usr/bin/env python3
"""CPU of every bench point in a sign-off run"""

import argparse
import re
import sys
from pathlib import Path

# The CPU lines the benches print, in the order they are tried
CPU_PATTERNS = (
    re.compile(r"^cpu_s = ([-+0-9.eE]+)\s*$"),
    re.compile(r"^note: cpu_s ([-+0-9.eE]+), "),
    re.compile(r"^note: worse point \w+, cpu ([-+0-9.eE]+) s\s*$"),
    re.compile(r"^logic: CPU ([-+0-9.eE]+) s\s*$"),
)


class CpuError(Exception):
    pass


def point_cpu(log_path):
    """CPU seconds of one bench point from its command log, or None when the bench prints none."""
    found = None
    for line in Path(log_path).read_text(errors="replace").splitlines():
        for pattern in CPU_PATTERNS:
            match = pattern.match(line.strip())
            if match:
                try:
                    found = float(match.group(1))
                except ValueError:
                    raise CpuError(f"{log_path}: CPU {match.group(1)!r} is not a number") from None
                if not found >= 0:
                    raise CpuError(f"{log_path}: CPU {found} is negative")
    return found


def run_cpu(run_folder):
    """CPU of each bench point under RUN/spec/BENCH/POINT, with None where the bench prints no CPU."""
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise CpuError(f"{spec}: no such folder")
    points = {}
    for log in sorted(spec.glob("*/*/command.log")):
        points[(log.parent.parent.name, log.parent.name)] = point_cpu(log)

    # Add the reruns of the planted faults
    for log in sorted(Path(run_folder).glob("faults/*/run/spec/*/*/command.log")):
        fault = log.parents[4].name
        points[(f"{log.parent.parent.name} ({fault})", log.parent.name)] = point_cpu(log)
    if not points:
        raise CpuError(f"{spec}: no bench logs")
    return points


def table(points):
    benches = {}
    for (bench, point), cpu in points.items():
        benches.setdefault(bench, []).append((point, cpu))
    lines = ["| Bench | Points | CPU of each point (s) | Sum (core-minutes) |", "|---|---|---|---|"]
    for bench, entries in benches.items():
        known = [cpu for _, cpu in entries if cpu is not None]
        listed = ", ".join(f"{point} {cpu:.0f}" if cpu is not None else f"{point} none"
                           for point, cpu in entries)
        total = f"{sum(known) / 60:.1f}" if known else "none printed"
        lines.append(f"| {bench} | {len(entries)} | {listed} | {total} |")
    known = [cpu for cpu in points.values() if cpu is not None]
    lines.append(f"| all that print their CPU | {len(known)} | | {sum(known) / 60:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/parade_tap", help="sign-off run folder")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(table(run_cpu(args.run)))
    except CpuError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
