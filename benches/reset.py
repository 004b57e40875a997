#!/usr/bin/env python3
"""Reset test of pt_ctrl in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The testbench goes first so that its timescale covers the RTL
SOURCES = ["benches/rtl/reset_tb.sv", "rtl/pt_ctrl_pkg.sv", "rtl/pt_lane_dec.sv", "rtl/pt_ctrl.sv"]
OUTPUTS = {"band": 2, "icp": 2, "preset": 1, "pden": 1, "even": 4, "odd": 4, "weight": 16, "lock": 1, "lol": 1,
           "cal_fail": 1, "reg_rdata": 8}
PHASES = ("reset", "release", "run", "ckloss", "restart")
LINE = re.compile(r"output (\w+) (\w+) ([01xzXZ]+)")


def count_unknowns(text):
    """Output bits of pt_ctrl that are x or z in any phase, from the testbench's log."""
    seen = {}
    for line in text.splitlines():
        if not line.startswith("output "):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"unreadable line {line!r}")
        phase, name, bits = match.groups()
        if phase not in PHASES or name not in OUTPUTS:
            raise ValueError(f"unexpected output {phase} {name}")
        if len(bits) != OUTPUTS[name]:
            raise ValueError(f"{phase} {name} has {len(bits)} bits, expected {OUTPUTS[name]}")
        if (phase, name) in seen:
            raise ValueError(f"{phase} {name} printed twice")
        seen[phase, name] = bits.lower()

    # Every output in every phase, and the end of the run
    missing = [f"{phase} {name}" for phase in PHASES for name in OUTPUTS if (phase, name) not in seen]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    if "reset_tb done" not in text:
        raise ValueError("the testbench did not finish")

    unknown = set()
    for (phase, name), bits in seen.items():
        for position, bit in enumerate(reversed(bits)):
            if bit in "xz":
                unknown.add((name, position))
    return len(unknown), sorted(unknown)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"

    # Compile the RTL and the testbench
    print("reset: compiling with iverilog -g2012", flush=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(ROOT / name) for name in SOURCES],
                                 capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        print(f"reset: compile failed:\n{compile_run.stderr}", file=sys.stderr)
        return 1

    # Simulate
    print("reset: simulating", flush=True)
    try:
        simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        print("reset: simulation timed out", file=sys.stderr)
        return 1
    (folder / "simulate.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        print(f"reset: simulation failed:\n{simulation.stderr}", file=sys.stderr)
        return 1

    # Count unknown output bits
    try:
        count, bits = count_unknowns(simulation.stdout)
    except ValueError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name, position in bits:
        print(f"reset: {name}[{position}] unknown")
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
