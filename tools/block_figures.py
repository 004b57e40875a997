#!/usr/bin/env python3
"""Block figures of the datasheet from a sign-off run"""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import results_table  # noqa: E402

BEGIN = "<!-- block figures: begin -->"
END = "<!-- block figures: end -->"
CORNERS = ("tt", "ss_cold", "ff_hot")
PUMP_VCTRL = 0.52


class FigureError(Exception):
    pass


def number(params, key, where):
    value = params.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{where}: {key} is missing or not a number")
    return float(value)


def pump_currents(params, where):
    """I_up and I_dn of each ICP code at the sweep step nearest PUMP_VCTRL, in µA."""
    pump = params.get("pump")
    if not isinstance(pump, dict) or sorted(pump) != ["0", "1", "2", "3"]:
        raise FigureError(f"{where}: pump must hold the codes 0 to 3")
    currents = []
    for code in "0123":
        curve = pump[code]
        try:
            steps = [float(v) for v in curve["vctrl"]]
            up = [float(v) for v in curve["i_up"]]
            down = [float(v) for v in curve["i_dn"]]
        except (KeyError, TypeError, ValueError):
            raise FigureError(f"{where}: pump code {code} lacks a vctrl, i_up or i_dn sweep") from None
        if not steps or len(up) != len(steps) or len(down) != len(steps):
            raise FigureError(f"{where}: pump code {code} has sweeps of unequal length")
        index = min(range(len(steps)), key=lambda k: abs(steps[k] - PUMP_VCTRL))
        if abs(steps[index] - PUMP_VCTRL) > 0.02:
            raise FigureError(f"{where}: pump code {code} has no step within 20 mV of {PUMP_VCTRL} V")
        currents.append((up[index] * 1e6, down[index] * 1e6))
    return currents


def corner_figures(params, where):
    """Rows of (block, figure, text) for one corner's fitted parameters."""
    currents = pump_currents(params, where)
    rows = [
        ("pt_bias and pt_cp", "settled from the supply ramp (ns)", f"{number(params, 't_start_s', where) * 1e9:.1f}"),
        ("pt_cp", f"I_up and I_dn for ICP = 0 to 3 at VCTRL {PUMP_VCTRL} V (µA)",
         ", ".join(f"{up:.1f}/{down:.1f}" for up, down in currents)),
        ("pt_cp", "C_loop seen by the pump (pF)", f"{number(params, 'c_loop_f', where) * 1e12:.3f}"),
        ("pt_cp", "largest idle current into VCTRL (nA)", f"{number(params, 'leak_a', where) * 1e9:+.2f}"),
        ("pt_cp", "VCTRL preset level (V)", f"{number(params, 'preset_vctrl_v', where):.3f}"),
        ("pt_cp", "preset time constant from 0 V and from VDD (ns)",
         f"{number(params, 'preset_rise_s', where) * 1e9:.2f}, {number(params, 'preset_fall_s', where) * 1e9:.2f}"),
        ("pt_pfd with pt_cp", "zero-charge offset (ps)", f"{number(params, 'pfd_offset_s', where) * 1e12:+.2f}"),
        ("pt_pfd with pt_cp", "INC and DEC overlap, blind time (ps)",
         f"{number(params, 'overlap_s', where) * 1e12:.1f}, {number(params, 'blind_s', where) * 1e12:.1f}"),
        ("pt_reg", "regulator pole (MHz)", f"{number(params, 'reg_pole_hz', where) / 1e6:.0f}"),
        ("pt_ladder", "VREFLO, VREFSR, VREFHI (V)",
         ", ".join(f"{number(params, key, where):.3f}" for key in ("vref_lo_v", "vref_sr_v", "vref_hi_v"))),
        ("pt_inbuf and lead-in", "input clock edge to P0 (ps)", f"{number(params, 'ck_to_p0_s', where) * 1e12:.1f}"),
        ("pt_restore and pt_sampler", "P0 edge to the P2 sampler decision (ps)",
         f"{number(params, 't_r_s', where) * 1e12:.1f}"),
        ("pt_interp", "P0 edge to CKOUT at code 0 (ps)", f"{number(params, 'interp_delay_s', where) * 1e12:.1f}"),
    ]
    return rows


def read_run(run):
    """Fitted parameters of each corner from the model bench of a sign-off run."""
    found = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "params.json"
        if not path.is_file():
            raise FigureError(f"{path}: no such file")
        try:
            params = json.loads(path.read_text())
        except json.JSONDecodeError as failure:
            raise FigureError(f"{path}: {failure}") from None
        if params.get("corner") != corner:
            raise FigureError(f"{path}: fitted for corner {params.get('corner')!r}, not {corner}")
        found[corner] = params
    return found


def table(by_corner, run):
    columns = {corner: corner_figures(params, corner) for corner, params in by_corner.items()}
    lines = [f"Fitted by the model bench in run {run}, from the block decks on the schematic; written by "
             "tools/block_figures.py from that run's params.json files.", "",
             "| Block | Figure | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for index, (block, figure, _) in enumerate(columns[CORNERS[0]]):
        lines.append(f"| {block} | {figure} | " + " | ".join(columns[corner][index][2] for corner in CORNERS) + " |")
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    try:
        return results_table.replace_block(text, block, BEGIN, END)
    except results_table.TableError as error:
        raise FigureError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/parade_tap")
    parser.add_argument("--name", required=True, help="name of the run, as the datasheet cites it")
    parser.add_argument("--doc", help="document to rewrite between its markers; without it the table is printed")
    args = parser.parse_args(argv)
    try:
        block = table(read_run(args.run), args.name)
        if args.doc:
            doc = Path(args.doc)
            doc.write_text(replace_block(doc.read_text(), block))
            print(f"block_figures: wrote {doc} from {args.run}")
        else:
            sys.stdout.write(block)
    except FigureError as error:
        print(f"block_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
