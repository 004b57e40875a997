#!/usr/bin/env python3
"""Control package generator"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "model" / "control.toml"
PACKAGE = ROOT / "rtl" / "pt_ctrl_pkg.sv"

# Largest value of each count; those with a register are limited to its 8 bits
COUNTS = {
    "preset_cycles_power_up": 4095,
    "preset_cycles_band_step": 255,
    "search_cycles": 255,
    "lock_checks": 255,
    "lol_checks": 255,
    "alive_window": 255,
    "lol_restarts_to_fail": 255,
    "monitor_samples": 255,
    "monitor_settle_cycles": 255,
}
FLAGS = ("railsr", "raillo")
BANDS = 4


def load(path):
    """Read and check the control table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None

    # Check the counts
    for name, largest in COUNTS.items():
        value = table.get(name)
        if type(value) is not int or not 1 <= value <= largest:
            raise ValueError(f"{path}: {name} must be an integer from 1 to {largest}, found {value!r}")

    # Check the band tables
    icp = table.get("icp_by_band")
    if not isinstance(icp, list) or len(icp) != BANDS or any(type(code) is not int or not 0 <= code <= 3 for code in icp):
        raise ValueError(f"{path}: icp_by_band must list {BANDS} codes from 0 to 3, found {icp!r}")
    flags = table.get("search_flag")
    if not isinstance(flags, list) or len(flags) != BANDS or any(flag not in FLAGS for flag in flags):
        raise ValueError(f"{path}: search_flag must list {BANDS} of {', '.join(FLAGS)}, found {flags!r}")
    return table


def render(table):
    """Text of the SystemVerilog package."""
    lines = [
        "// Generated from model/control.toml by tools/ctrl_pkg.py. Do not edit.",
        "// Regenerate with: python3 tools/ctrl_pkg.py",
        "",
        "package pt_ctrl_pkg;",
        "",
    ]
    for name in COUNTS:
        lines.append(f"  localparam int unsigned {name.upper()} = {table[name]};")

    # Pack the band tables, band 0 in the low bits
    icp = "".join(f"{code:02b}" for code in reversed(table["icp_by_band"]))
    raillo = "".join("1" if flag == "raillo" else "0" for flag in reversed(table["search_flag"]))
    lines += [
        "",
        "  // ICP after reset, two bits a band",
        f"  localparam logic [{2 * BANDS - 1}:0] ICP_BY_BAND = {2 * BANDS}'b{icp};",
        "",
        "  // Search flag of each band: 1 = RAILLO, 0 = RAILSR",
        f"  localparam logic [{BANDS - 1}:0] SEARCH_ON_RAILLO = {BANDS}'b{raillo};",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write rtl/pt_ctrl_pkg.sv from the control table.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", default=str(PACKAGE))
    args = parser.parse_args(argv)
    try:
        text = render(load(args.table))
    except (OSError, ValueError) as error:
        print(f"ctrl_pkg: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"ctrl_pkg: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
