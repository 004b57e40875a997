"""Tap spacing under threshold mismatch"""

import math
import re
from pathlib import Path

import numpy as np

from parade_tap import measure

SIGMA_FIN_V = 0.020
EIGHTHS = 8

# Device groups for the ranking, by cell and device name
GROUPS = ("stage", "keeper", "band_switch", "tap_buffer", "restorer", "pump", "pfd", "regulator")
PFD_CELLS = ("pt_pfd", "pt_pfd_flop", "pt_pfd_drive")


class Cell:
    def __init__(self, name, ports, lines):
        self.name = name
        self.ports = ports
        self.lines = lines


# Netlist reading

def logical_lines(text):
    """Lines of a SPICE netlist with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|^\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


def parse_cells(text):
    """Every .subckt of a netlist by lower-case name, nested ones lifted to the top."""
    cells = {}
    stack = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line has no name: {line}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            stack.append(Cell(words[1].lower(), ports, []))
        elif keyword == ".ends":
            if not stack:
                raise ValueError(f".ends without .subckt: {line}")
            cell = stack.pop()
            cells[cell.name] = cell
        elif stack:
            stack[-1].lines.append(line)
    if stack:
        raise ValueError(f".subckt {stack[-1].name} has no .ends")
    return cells


def device_fins(line):
    """Name and fin count of a kit device line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "n":
        return None
    match = re.search(r"\bnfin\s*=\s*(\d+)", line, re.IGNORECASE)
    if not match:
        raise ValueError(f"device without nfin: {line}")
    return words[0].lower(), int(match.group(1))


def instance_cell(line, cells):
    """Cell name of a subcircuit instance line, or None."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    names = [word.lower() for word in words[1:] if "=" not in word]
    if not names:
        raise ValueError(f"instance without a cell: {line}")
    return names[-1] if names[-1] in cells else None


def group_of(cell, device):
    """Ranking group of one device."""
    if cell == "pt_stage":
        if device.startswith("nk"):
            return "keeper"
        if device.startswith("ns"):
            return "band_switch"
        return "stage"
    if cell == "pt_tapbuf":
        return "tap_buffer"
    if cell == "pt_restore":
        return "restorer"
    if cell == "pt_cp":
        return "pump"
    if cell in PFD_CELLS:
        return "pfd"
    if cell == "pt_reg":
        return "regulator"
    raise ValueError(f"no group for {device} in {cell}")


def devices_under(cells, cell, path, seeded):
    """(path, cell, device, fins) of every device below an instance, in netlist order."""
    found = []
    for line in cells[cell].lines:
        device = device_fins(line)
        if device:
            found.append((f"{path}.{device[0]}", cell, device[0], device[1]))
            continue
        child = instance_cell(line, cells)
        if child in seeded:
            found += devices_under(cells, child, f"{path}.{line.split()[0].lower()}", seeded)
    return found


def draw_offsets(devices, seed, groups=GROUPS):
    """delvtrand of every device, zero outside groups. Every device draws in every run, so a group keeps its values."""
    unknown = set(groups) - set(GROUPS)
    if unknown:
        raise ValueError(f"unknown groups {sorted(unknown)}")
    generator = np.random.default_rng(seed)
    offsets = {}
    for path, cell, device, fins in devices:
        value = float(generator.normal(0.0, SIGMA_FIN_V / math.sqrt(fins)))
        offsets[path] = value if group_of(cell, device) in groups else 0.0
    return offsets


def seeded_copy(cells, cell, path, offsets, seeded, out):
    """Write a copy of cell for one instance with its devices offset, and return the copy's name."""
    name = f"{cell}_{re.sub(r'[^a-z0-9]', '_', path)}"
    body = []
    for line in cells[cell].lines:
        device = device_fins(line)
        if device:
            body.append(f"{line} delvtrand={offsets.get(f'{path}.{device[0]}', 0.0):.6f}")
            continue
        child = instance_cell(line, cells)
        if child in seeded:
            words = line.split()
            copy = seeded_copy(cells, child, f"{path}.{words[0].lower()}", offsets, seeded, out)
            index = max(k for k, word in enumerate(words) if word.lower() == child)
            words[index] = copy
            body.append(" ".join(words))
            continue
        body.append(line)
    out.append("\n".join([f".subckt {name} {' '.join(cells[cell].ports)}", *body, f".ends {name}", ""]))
    return name


def element_lines(cells, cell, names):
    """Named element lines of a cell in lower case, with VSS as node 0, in the order asked."""
    if cell not in cells:
        raise ValueError(f"the netlist has no {cell}")
    found = {}
    for line in cells[cell].lines:
        words = line.lower().split()
        if words[0] in names:
            found[words[0]] = " ".join("0" if word == "vss" else word for word in words)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{cell} has no {', '.join(missing)}")
    return [found[name] for name in names]


# Edges and figures of one window

def rising(t, signal, level=0.0):
    return measure.crossings(t, signal, level, "rise")


def tap_spacing_errors(t, taps, start, period):
    """Spacing errors of the first whole cycle of taps P0 to P7 from start, P0 to P1 first and P7 to P0 last.

    taps holds eight (true, complement) pairs.
    """
    if len(taps) != EIGHTHS:
        raise ValueError(f"needs {EIGHTHS} tap pairs, got {len(taps)}")
    period = measure.as_scalar(period, "period", positive=True)
    lines = [measure.diff_crossings(t, p, n, "rise") for p, n in taps]
    first = lines[0][lines[0] >= start]
    if first.size == 0:
        raise ValueError(f"no P0 edge after {start * 1e12:.0f} ps")
    edges = [first[0]]
    for line in lines[1:] + lines[:1]:
        later = line[line > edges[-1]]
        if later.size == 0:
            raise ValueError("a tap edge of the cycle is missing")
        edges.append(later[0])
    if edges[-1] - edges[0] > 1.5 * period:
        raise ValueError("the tap edges of one cycle span more than 1.5 periods")
    return measure.spacing_errors(edges, period), edges[0]


def restored_skew(ref_edges, fb_edges, after, period):
    """FB less the nearest REF edge for the first FB edge after a time: D - T of the restored taps."""
    ref = measure.as_edges(ref_edges, "REF edges")
    fb = measure.as_edges(fb_edges, "FB edges")
    fb = fb[fb > after]
    if fb.size == 0:
        raise ValueError(f"no FB edge after {after * 1e12:.0f} ps")
    return float(measure.delay_errors(ref, fb[:1], period)[0]), float(fb[0])


def charge(t, current, start, stop):
    """Charge from start to stop of a sampled current, trapezoidal."""
    t = measure.as_vector(t, "time", 2)
    current = measure.as_vector(current, "current", 2)
    if t.size != current.size:
        raise ValueError(f"time has {t.size} points, current has {current.size}")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the charge window lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]])
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def band_row(t, ref, fb, vreg, end, period, level):
    """Restored D - T and mean VREG of the last period before end, D - T None when no FB edge pairs with a REF edge.

    REF and FB edges are paired by count from the start of the waveform, since a long band can be more than half a
    period off.
    """
    t = measure.as_vector(t, "time", 2)
    period = measure.as_scalar(period, "period", positive=True)
    held = (t > end - period) & (t <= end)
    if not held.any():
        raise ValueError(f"no point in the period before {end * 1e12:.0f} ps")
    mean_vreg = float(np.mean(np.asarray(vreg, dtype=float)[held]))
    ref_edges = rising(t, ref, level)
    fb_edges = rising(t, fb, level)
    late = np.flatnonzero((fb_edges > end - period) & (fb_edges <= end))
    if late.size == 0 or late[-1] >= ref_edges.size:
        return None, mean_vreg
    return float(np.mean(fb_edges[late] - ref_edges[late])) - period, mean_vreg


class ShortRun(ValueError):
    pass


def pump_charge(t, current, fb_edge, period, after):
    """Charge of the period that ends a share after of a period past the FB edge.

    Raises ShortRun when the waveform ends before the window does.
    """
    period = measure.as_scalar(period, "period", positive=True)
    end = fb_edge + after * period
    if end > t[-1]:
        raise ShortRun(f"the run ends {(end - t[-1]) * 1e12:.0f} ps before its charge window")
    return charge(t, current, end - period, end)


# Lock point of a seed

def lock_point(points):
    """Figures at zero pump charge, linear in VCTRL through two measured points.

    Each point is a dict with vctrl, charge, skew and spacing (8 errors). Returns the same keys at the lock.
    """
    if len(points) != 2:
        raise ValueError(f"needs 2 points, got {len(points)}")
    try:
        v = [measure.as_scalar(point["vctrl"], "VCTRL") for point in points]
        q = [measure.as_scalar(point["charge"], "charge") for point in points]
        spacing = [measure.as_vector(point["spacing"], "spacing", EIGHTHS) for point in points]
        skew = [measure.as_scalar(point["skew"], "skew") for point in points]
    except (KeyError, TypeError) as garbled:
        raise ValueError("a point lacks vctrl, charge, skew or spacing") from garbled
    if spacing[0].size != EIGHTHS or spacing[1].size != EIGHTHS:
        raise ValueError(f"a point has no {EIGHTHS} spacing errors")
    if v[0] == v[1] or q[0] == q[1]:
        raise ValueError("the two points do not differ")

    # Weight of the second point where the charge crosses zero
    weight = q[0] / (q[0] - q[1])
    return {
        "vctrl": v[0] + weight * (v[1] - v[0]),
        "charge": 0.0,
        "skew": skew[0] + weight * (skew[1] - skew[0]),
        "spacing": spacing[0] + weight * (spacing[1] - spacing[0]),
        "weight": weight,
    }


def worst_spacing(results):
    """Largest spacing error magnitude over every seed, with its seed and spacing index (0 is P0 to P1)."""
    if not results:
        raise ValueError("no seed results")
    worst = None
    for seed, errors in results.items():
        errors = measure.as_vector(errors, f"seed {seed} spacing", EIGHTHS)
        if errors.size != EIGHTHS:
            raise ValueError(f"seed {seed} has {errors.size} spacing errors, needs {EIGHTHS}")
        index = int(np.argmax(np.abs(errors)))
        if worst is None or abs(errors[index]) > worst[0]:
            worst = (float(abs(errors[index])), seed, index)
    return worst


def worst_static(results):
    """Largest magnitude of the static error (restored D - T at lock) over every seed, its seed and signed value."""
    if not results:
        raise ValueError("no seed results")
    worst = None
    for seed, skew in results.items():
        if skew is None:
            raise ValueError(f"seed {seed} has no static error")
        value = measure.as_scalar(skew, f"seed {seed} static error")
        if worst is None or abs(value) > worst[0]:
            worst = (abs(value), seed, value)
    return worst


def band_accepted(band, lock_vctrl, lock_vreg, vref_sr, vref_lo):
    """True when the search stays in band: bands 0 to 2 lock at or above VREFSR, band 3 at VREG at or above VREFLO."""
    if band not in range(4):
        raise ValueError(f"band {band} is not 0 to 3")
    if band < 3:
        return measure.as_scalar(lock_vctrl, "lock VCTRL") >= measure.as_scalar(vref_sr, "VREFSR")
    return measure.as_scalar(lock_vreg, "lock VREG") >= measure.as_scalar(vref_lo, "VREFLO")


# Start state of a warm run

def read_state(path, moment):
    """Time and node voltages of the last point at or before moment in an ngspice binary raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    count = points = None
    names, kinds = [], []
    listing = False
    for line in data[:marker].decode(errors="replace").splitlines():
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            words = line.split()
            if len(words) < 3:
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
            kinds.append(words[2].lower())
    if count is None or points is None or len(names) != count or count < 2 or names[0] != "time":
        raise ValueError(f"{path}: garbled header")

    # Read the point-major table of doubles
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data, the header needs {8 * count * points}")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    index = int(np.searchsorted(table[:, 0], moment, side="right")) - 1
    if index < 0:
        raise ValueError(f"{path}: no point at or before {moment:.4g} s")
    state = {}
    for k, (name, kind) in enumerate(zip(names, kinds)):
        if kind == "voltage" and "#" not in name:
            state[name[2:-1] if name.startswith("v(") else name] = float(table[index, k])
    return float(table[index, 0]), state
