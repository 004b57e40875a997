"""Block bench helpers"""

import os
import re
import subprocess
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = os.path.join(PDK_ROOT, "asap7", "netlist", "asap7sc7p5t_28_SL.sp")
OSDI = os.path.join(PDK_ROOT, "asap7", "models", "osdi", "bsimcmg.osdi")

CORNERS = {
    "tt": dict(models="TT", vdd=0.70, temp=25, rspread=1.0, cspread=1.0),
    "ss_cold": dict(models="SS", vdd=0.665, temp=-40, rspread=1.2, cspread=1.2),
    "ff_hot": dict(models="FF", vdd=0.735, temp=125, rspread=0.8, cspread=0.8),
}


def header(corner, wire=1.0):
    k = CORNERS[corner]
    models = os.path.join(PDK_ROOT, "asap7", "models", "ngspice", f"7nm_{k['models']}.pm")
    return (f".include {models}\n.temp {k['temp']}\n"
            f".param vdd={k['vdd']} rspread={k['rspread']} cspread={k['cspread']} wire={wire}\n")


def cells(*names):
    return "".join(f".include {os.path.join(ROOT, 'spice', n + '.sp')}\n" for n in names)


def kit_cells(names):
    # Copy the kit subcircuits with their parasitic helpers, renaming M devices to N for OSDI
    blocks, current = {}, None
    with open(KIT_CELLS) as f:
        for line in f:
            line = line.rstrip("\n")
            m = re.match(r"^\.subckt\s+(\S+)", line, re.I)
            if m:
                current = m.group(1)
                blocks[current] = []
            if current:
                blocks[current].append(line)
            if re.match(r"^\.ends", line, re.I):
                current = None
    out, done = [], set()

    def emit(name):
        if name in done:
            return
        done.add(name)
        body = blocks[name]
        for line in body:
            words = line.split()
            if words and words[-1].startswith("PM_") and (line.startswith("+") or line.lower().startswith("x")):
                emit(words[-1])
        for line in body:
            if re.match(r"^M\w*\s", line):
                words = [w for w in line.split("$")[0].split() if not w.startswith(("L=", "W="))]
                line = " ".join(["N" + words[0]] + words[1:] + ["l=20n"])
            line = line.split(" $")[0].split("\t$")[0].rstrip()
            if line.strip() in ("", "+"):
                continue
            out.append(line)

    for n in names:
        emit(n)
    return "\n".join(out) + "\n"


def workdir(tag):
    base = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix=f"pt_{tag}_")
    os.makedirs(base, exist_ok=True)
    with open(os.path.join(base, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    return base


def run_deck(folder, name, text, data=None, tstop=None):
    """Run one deck in batch mode and fail loudly on any sign of an aborted analysis."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines()
           if re.search(r"(^Error|singular|Timestep too small|aborted|no such)", l, re.I)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed: {bad[:3]}")
    if data is not None:
        table = np.loadtxt(os.path.join(folder, data), ndmin=2)
        if tstop is not None and table[-1, 0] < 0.999 * tstop:
            raise RuntimeError(f"{name}: transient stopped at {table[-1, 0]:.4g} s")
        return log, table
    return log, None


def crossings(t, x, level, rising=True):
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 2 or not np.all(np.diff(t) >= 0):
        raise ValueError("crossings needs one non-decreasing time axis and a signal of the same length")
    above = x > level
    idx = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - x[idx]) * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def pulses(t, x, level):
    """Rising edge time and width of every complete pulse above level."""
    rises = crossings(t, x, level, True)
    falls = crossings(t, x, level, False)
    out = []
    for r in rises:
        later = falls[falls > r]
        if len(later):
            out.append((r, later[0] - r))
    return out


def bias_nodeset(folder, corner, instance="xbias"):
    """Solve pt_bias alone and return a .nodeset line that seeds its nodes in a larger deck."""
    nodes = ("a", "x", "pg", "s", "s1", "s2", "p1", "p2", "p3", "d1", "m1", "u1", "VBN", "VBP")
    text = f"""pt_bias operating point
{header(corner)}
{cells('pt_bias')}
Vdd vdd 0 {{vdd}}
Xb vbn vbp vdd 0 pt_bias
.control
op
print {' '.join(f'v(xb.{n.lower()})' if n not in ('VBN', 'VBP') else f'v({n.lower()})' for n in nodes)}
.endc
.end
"""
    log, _ = run_deck(folder, "bias_op", text)
    values = dict(re.findall(r"^v\((\S+)\)\s*=\s*(\S+)", log, re.M))
    seeds = []
    for n in nodes:
        key = f"xb.{n.lower()}" if n not in ("VBN", "VBP") else n.lower()
        if key not in values:
            raise RuntimeError(f"bias_op: no value for {key}")
        net = f"{instance}.{n.lower()}" if n not in ("VBN", "VBP") else n.lower()
        seeds.append(f"v({net})={float(values[key]):.4f}")
    return ".nodeset " + " ".join(seeds) + "\n"
