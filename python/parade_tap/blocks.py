"""Block bench support"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from parade_tap import spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "parade_tap.limits.toml"
SPICE = ROOT / "spice"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corners(path=LIMITS):
    """The [[corner]] tables of the limits file, by name."""
    table = tomllib.loads(Path(path).read_text())
    entries = table.get("corner")
    if not entries:
        raise ValueError(f"{path}: no [[corner]] tables")
    return {entry["name"]: entry for entry in entries}


def corner(name, path=LIMITS):
    """Models, supply, temperature and spreads of one corner."""
    table = corners(path)
    if name not in table:
        raise ValueError(f"unknown corner {name!r}, use one of {', '.join(table)}")
    entry = table[name]
    params = entry.get("params", {})
    return {
        "name": name,
        "process": entry["process"],
        "models": pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[entry["process"]],
        "vdd": float(entry["vdd"]),
        "temp": float(entry["temp"]),
        "rspread": float(params.get("rspread", 1.0)),
        "cspread": float(params.get("cspread", 1.0)),
        "wire": float(params.get("wire", 1.0)),
    }


def header(name, fin_ghz=None):
    """Deck header and VDD of a corner, taken from $SIGNOFF_HEADER when signoff runs that corner."""
    supplied = os.environ.get("SIGNOFF_HEADER")
    running = os.environ.get("SIGNOFF_CORNER")
    if supplied and running in (None, "", name):
        return f'.include "{supplied}"\n', float(os.environ.get("SIGNOFF_VDD") or corner(name)["vdd"])

    # Build the header from the limits file
    k = corner(name)
    lines = [
        f"* corner {name}",
        f".include {k['models']}",
        f".temp {k['temp']:g}",
        f".param vdd={k['vdd']:g}",
        f".param rspread={k['rspread']:g} cspread={k['cspread']:g} wire={k['wire']:g}",
    ]
    if fin_ghz is not None:
        lines.append(f".param fin_ghz={fin_ghz:g}")
    return "\n".join(lines) + "\n", k["vdd"]


def cells(*names):
    """Include lines for the project's own cells under spice/."""
    lines = []
    for name in names:
        path = SPICE / f"{name}.sp"
        if not path.is_file():
            raise ValueError(f"{name}: no {path}")
        lines.append(f".include {path}\n")
    return "".join(lines)


def kit_library(flavour="SL"):
    return pdk_root() / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"


def kit_cell(name, flavour="SL"):
    """One kit cell with its parasitic subcircuits, transistors renamed from M to N and W dropped."""
    path = kit_library(flavour)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: kit netlist not found")

    # Collect the cell and its PM_ subcircuits
    wanted = re.compile(rf"^\.subckt\s+(PM_)?{re.escape(name)}(\s|%)", re.IGNORECASE)
    kept = []
    inside = False
    for line in path.read_text().splitlines():
        if not inside and wanted.match(line):
            inside = True
        if inside:
            kept.append(line)
            if line.lower().startswith(".ends"):
                inside = False
    if not any(re.match(rf"^\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE) for line in kept):
        raise ValueError(f"{name}: not in {path}")

    # Rename the transistors and drop W, which the OSDI model rejects
    renamed = []
    for line in kept:
        if line[:1] in ("M", "m"):
            line = "N" + re.sub(r"\s[Ww]=\S+", "", line[1:])
        renamed.append(line)
    return "\n".join(renamed) + "\n"


def kit_cells(*names, flavour="SL"):
    """Several kit cells, each copied once."""
    unique = list(dict.fromkeys(names))
    return "".join(kit_cell(name, flavour) for name in unique)


def run(deck, folder, name, minutes=20):
    """Run a deck through parade_tap.spice and return its log."""
    return spice.run(deck, folder, name, minutes)


def simulate(deck, folder, name, data=None, stop=None, minutes=20):
    """Run a deck and read the wrdata file it writes, checking the transient reached stop."""
    log = run(deck, folder, name, minutes)
    wave = spice.read_wrdata(Path(folder) / (data or f"{name}.txt"))
    if stop is not None and wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s")
    return log, wave


def signoff_environment(bench, frequency=False):
    """Corner and files that signoff hands to a command bench; exits naming whatever is missing."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    if frequency:
        names.append("SIGNOFF_FIN_GHZ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: missing {', '.join(missing)}")
    found = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }
    if frequency:
        found["fin"] = float(os.environ["SIGNOFF_FIN_GHZ"]) * 1e9
    return found


def arguments(description):
    """--corner and --dir, defaulting to the signoff corner and folder when signoff runs the bench."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(corners()))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default /tmp)")
    args = parser.parse_args()
    if not args.dir:
        args.dir = f"/tmp/blocks_{Path(sys.argv[0]).stem}_{args.corner}"
    return args


def run_or_exit(deck, folder, name):
    """Run a deck, and on failure print it and exit with status 1."""
    try:
        return run(deck, folder, name)
    except spice.SimulationError as failure:
        print(f"FAILED {failure}", flush=True)
        raise SystemExit(1)


def pump_point(header, netlist, folder, icp, vctrl, name="bias_point"):
    """Node voltages of pt_bias and pt_cp at a held VCTRL and ICP code, pump idle, keyed as inside pt_dll."""
    levels = {"icp0": icp & 1, "icp1": icp >> 1 & 1}
    text = f"""* bias and pump at a held VCTRL
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.5f}
Vicp0 icp0 0 {{vdd*{levels['icp0']}}}
Vicp1 icp1 0 {{vdd*{levels['icp1']}}}
Vpreset preset 0 0
Xbias vbn vbp vdd 0 pt_bias
Xcp 0 vdd 0 vdd preset icp0 icp1 vbn vbp vctrl vdd 0 pt_cp
.control
op
print all
echo RUN_COMPLETE
.endc
.end
"""
    log = spice.run(text, folder, name, minutes=5)
    found = re.findall(r"(?m)^((?:xbias|xcp)\.\w+|vbn|vbp) = (\S+)$", log)
    if len(found) < 10:
        raise spice.SimulationError(f"{name}: the operating point printed too few nodes")
    return {f"xdut.{node}": float(value) for node, value in found}

