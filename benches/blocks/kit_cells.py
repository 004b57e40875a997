"""Kit standard cells copied into bench decks"""

import os
import re
from pathlib import Path


def library_path(flavour="SL"):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"


def cell_text(cell, flavour="SL"):
    path = library_path(flavour)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: kit netlist not found")
    lines = path.read_text().splitlines()

    # Collect the cell and its parasitic subcircuits
    wanted = re.compile(rf"^\.subckt\s+(PM_)?{re.escape(cell)}(\s|%)", re.IGNORECASE)
    kept = []
    inside = False
    for line in lines:
        if not inside and wanted.match(line):
            inside = True
        if inside:
            kept.append(line)
            if line.lower().startswith(".ends"):
                inside = False
    if not any(re.match(rf"^\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE) for line in kept):
        raise ValueError(f"{cell}: not in {path}")

    # Rename transistors from M to N and drop W, which the OSDI model rejects
    renamed = []
    for line in kept:
        if line[:1] in ("M", "m"):
            line = "N" + re.sub(r"\s[Ww]=\S+", "", line[1:])
        renamed.append(line)
    return "\n".join(renamed) + "\n"
