"""Corners and deck headers for block benches"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from parade_tap import spice  # noqa: E402
import kit_cells  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"

# Corner: models, VDD, temperature, passive spread
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0),
    "ss_cold": ("SS", 0.665, -40, 1.2),
    "ff_hot": ("FF", 0.735, 125, 0.8),
}


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default /tmp)")
    args = parser.parse_args()
    if not args.dir:
        args.dir = f"/tmp/blocks_{Path(sys.argv[0]).stem}_{args.corner}"
    return args


def header(corner):
    # Take signoff's header when it supplies one
    if os.environ.get("SIGNOFF_HEADER"):
        vdd = float(os.environ["SIGNOFF_VDD"])
        return f".include {os.environ['SIGNOFF_HEADER']}\n", vdd
    process, vdd, temp, spread = CORNERS[corner]
    text = (f".include {MODELS}/7nm_{process}.pm\n"
            f".param vdd={vdd} wire=1 rspread={spread} cspread={spread}\n"
            f".temp {temp}\n")
    return text, vdd


def cells(names, folder, kit=()):
    # Include the project's cells and the kit cells a bench loads its blocks with
    lines = [f".include {ROOT}/spice/{name}.sp" for name in names]
    if kit:
        path = Path(folder) / "kit_cells.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("".join(kit_cells.cell_text(name) for name in kit))
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    try:
        return spice.run(deck, folder, name)
    except spice.SimulationError as failure:
        print(f"FAILED {failure}", flush=True)
        raise SystemExit(1)
