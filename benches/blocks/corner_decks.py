"""Corner headers and runs for the clock block benches"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from parade_tap import spice  # noqa: E402

LIMITS = ROOT / "signoff" / "parade_tap.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner_name, fin_ghz=3.2):
    table = corners()
    if corner_name not in table:
        raise SystemExit(f"unknown corner {corner_name}, use one of {', '.join(table)}")
    corner = table[corner_name]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = corner["params"]
    lines = [
        f"* {corner_name}",
        f".include {pdk_root}/asap7/models/ngspice/{MODELS[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param rspread={params['rspread']} cspread={params['cspread']} wire={params['wire']}",
        f".param fin_ghz={fin_ghz}",
    ]
    return "\n".join(lines) + "\n", corner["vdd"]


def cell(name):
    return f".include {ROOT / 'spice' / (name + '.sp')}\n"


def simulate(deck, folder, name, minutes=10):
    log = spice.run(deck, folder, name, minutes)
    data = spice.read_wrdata(Path(folder) / f"{name}.txt")
    return log, data
