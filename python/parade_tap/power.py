"""Supply current and power figures"""

import math
import re

import numpy as np

from parade_tap import measure


class LockLost(ValueError):
    """The run is not in lock over the averaging window."""


# Supply split

def subckt_lines(text, name):
    """Lines of one subcircuit with continuations joined, without its .subckt and .ends lines."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    start = [k for k, line in enumerate(joined) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"the netlist has {len(start)} subcircuits named {name}")
    end = next((k for k in range(start[0] + 1, len(joined)) if re.match(r"\.ends\b", joined[k], re.I)), None)
    if end is None:
        raise ValueError(f"{name} has no .ends")
    return joined[start[0]], joined[start[0] + 1:end]


def split_supply(text, name, copy, supply="VDD"):
    """A copy of a subcircuit in which every instance takes its supply from a port of its own.

    Returns the copy's text and the instance names in order; the port of instance Xname is SUPPLY_XNAME. An
    element other than an instance that touches the supply would draw current that no port carries, so it is
    refused.
    """
    head, body = subckt_lines(text, name)
    ports = head.split()[2:]
    if supply.upper() not in (port.upper() for port in ports):
        raise ValueError(f"{name} has no {supply} port")
    instances, lines = [], []
    for line in body:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            lines.append(line)
            continue
        touches = [k for k, node in enumerate(fields[1:], 1) if node.upper() == supply.upper()]
        if not touches:
            lines.append(line)
            continue
        if fields[0][0].upper() != "X":
            raise ValueError(f"{fields[0]} in {name} is tied to {supply} outside any instance")
        instance = fields[0].upper()
        if instance in instances:
            raise ValueError(f"{name} lists {fields[0]} twice")
        port = f"{supply.upper()}_{instance}"
        for k in touches:
            fields[k] = port
        instances.append(instance)
        lines.append(" ".join(fields))
    if not instances:
        raise ValueError(f"no instance of {name} is tied to {supply}")
    heading = f".subckt {copy} " + " ".join(ports + [f"{supply.upper()}_{instance}" for instance in instances])
    return "\n".join([heading, *lines, f".ends {copy}"]) + "\n", instances


def share_currents(currents, groups):
    """Supply current of each group of instances; every instance must fall in exactly one group."""
    placed = {}
    for group, members in groups.items():
        for member in members:
            if member.upper() in placed:
                raise ValueError(f"{member} is in both {placed[member.upper()]} and {group}")
            placed[member.upper()] = group
    measured = {name.upper() for name in currents}
    missing = sorted(measured - set(placed))
    unknown = sorted(set(placed) - measured)
    if missing:
        raise ValueError(f"no share holds {', '.join(missing)}")
    if unknown:
        raise ValueError(f"no current for {', '.join(unknown)}")
    values = {name.upper(): measure.as_scalar(value, f"current of {name}") for name, value in currents.items()}
    return {group: sum(values[member.upper()] for member in members) for group, members in groups.items()}


def check_sum(total, shares, tolerance=1e-4):
    """Fails unless the shares add up to the total within a relative tolerance."""
    total = measure.as_scalar(total, "total", positive=True)
    added = sum(measure.as_scalar(value, f"share {name}") for name, value in shares.items())
    if abs(added - total) > tolerance * total:
        raise ValueError(f"the shares add up to {added:.6g}, the total is {total:.6g}")
    return added


# Averages over whole cycles

def whole_cycles(t, clock, level, count, end=None):
    """Start and end of the last count whole cycles of clock, rising edge to rising edge, up to end."""
    count = measure.as_count(count, "cycle count")
    edges = measure.crossings(t, clock, level, "rise")
    if end is not None:
        edges = edges[edges <= measure.as_scalar(end, "end")]
    if edges.size < count + 1:
        raise ValueError(f"the clock has {edges.size} rising edges, {count} whole cycles need {count + 1}")
    return float(edges[-count - 1]), float(edges[-1])


def mean_between(t, values, start, end):
    """Mean of a sampled signal between two times, integrated over its own time steps."""
    t = measure.as_vector(t, "time", 2)
    values = measure.as_vector(values, "signal", 2)
    if t.size != values.size:
        raise ValueError(f"time has {t.size} points, signal has {values.size}")
    measure.require_increasing(t, "time")
    start = measure.as_scalar(start, "start")
    end = measure.as_scalar(end, "end")
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"the window {start:.4g} to {end:.4g} s lies outside the run, {t[0]:.4g} to {t[-1]:.4g} s")

    # Integrate the trapezoids inside the window, with both ends interpolated
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    samples = np.concatenate([[np.interp(start, t, values)], values[inside], [np.interp(end, t, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (end - start))


# Lock over the window

def restored_errors(t, ref, fb, level, period, start, end):
    """REF-to-FB delay less the period for every FB edge between start and end, with the FB edge times.

    Each FB edge is paired with the REF edge nearest one period before it, and a pair further than half a
    period from that is no lock.
    """
    period = measure.as_scalar(period, "period", positive=True)
    ref_edges = measure.crossings(t, ref, level, "rise")
    fb_edges = measure.crossings(t, fb, level, "rise")
    fb_edges = fb_edges[(fb_edges >= start) & (fb_edges <= end)]
    if fb_edges.size < 2:
        raise LockLost(f"{fb_edges.size} FB edges in the window")
    if ref_edges.size == 0:
        raise LockLost("no REF edge")
    index = np.clip(np.searchsorted(ref_edges, fb_edges - period), 1, ref_edges.size - 1)
    before = ref_edges[index - 1]
    after = ref_edges[np.minimum(index, ref_edges.size - 1)]
    paired = np.where(np.abs(fb_edges - period - before) <= np.abs(fb_edges - period - after), before, after)
    errors = fb_edges - paired - period
    if np.any(np.abs(errors) > period / 2):
        raise LockLost("an FB edge lies more than half a period from the REF edge a period before it")
    return fb_edges, errors


def lock_figures(t, ref, fb, level, period, start, end, limit, drift_limit):
    """Mean, extremes and drift of D - T over the window; raises LockLost when the line is not in lock there.

    The drift is the change of a straight line fitted to D - T across the window.
    """
    limit = measure.as_scalar(limit, "error limit", positive=True)
    drift_limit = measure.as_scalar(drift_limit, "drift limit", positive=True)
    edges, errors = restored_errors(t, ref, fb, level, period, start, end)
    slope = float(np.polyfit(edges - edges[0], errors, 1)[0])
    drift = slope * (end - start)
    figures = {"mean": float(np.mean(errors)), "low": float(np.min(errors)), "high": float(np.max(errors)),
               "drift": drift, "count": int(errors.size)}
    worst = errors[int(np.argmax(np.abs(errors)))]
    if abs(worst) > limit:
        raise LockLost(f"D - T reaches {worst * 1e12:+.2f} ps in the window, beyond {limit * 1e12:.1f} ps")
    if abs(drift) > drift_limit:
        raise LockLost(f"D - T drifts by {drift * 1e12:+.2f} ps over the window, beyond {drift_limit * 1e12:.1f} ps")
    return figures


# Logic power from OpenSTA

POWER_ROW = re.compile(r"^\s*(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(.*)$")


def read_power(text):
    """Internal, switching, leakage and total power in W of the Total row of report_power."""
    rows = {}
    units = False
    for line in text.splitlines():
        if re.search(r"Power\s*\(Watts\)", line):
            units = True
        match = POWER_ROW.match(line)
        if not match:
            continue
        fields = match.group(2).split()
        try:
            numbers = [float(field) for field in fields[:4]]
        except ValueError:
            raise ValueError(f"unreadable power row {line.strip()!r}") from None
        if len(numbers) != 4 or not all(math.isfinite(number) and number >= 0 for number in numbers):
            raise ValueError(f"unreadable power row {line.strip()!r}")
        if match.group(1) in rows:
            raise ValueError(f"{match.group(1)} given twice")
        rows[match.group(1)] = numbers
    if not units:
        raise ValueError("the power report gives no unit")
    if "Total" not in rows:
        raise ValueError("the power report has no Total row")
    internal, switching, leakage, total = rows["Total"]
    if abs(internal + switching + leakage - total) > 0.02 * total + 1e-12:
        raise ValueError(f"the Total row does not add up: {internal} + {switching} + {leakage} against {total}")
    if total <= 0:
        raise ValueError("the power report gives no power")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


ANNOTATION_ROW = re.compile(r"^\s*(vcd|saif|user|unannotated|constant|clock|input|propagated)\s+(\d+)\s*$")


def read_annotation(text):
    """Pins with simulated activity and pins without, from report_activity_annotation."""
    counts = {}
    for line in text.splitlines():
        match = ANNOTATION_ROW.match(line)
        if match:
            if match.group(1) in counts:
                raise ValueError(f"{match.group(1)} given twice in the activity annotation")
            counts[match.group(1)] = int(match.group(2))
    if "unannotated" not in counts:
        raise ValueError("the activity annotation has no unannotated row")
    annotated = counts.get("vcd", 0) + counts.get("saif", 0)
    if annotated == 0:
        raise ValueError("no pin takes its activity from the simulation")
    return annotated, counts["unannotated"]


def read_cell_count(text):
    """Cell count of a yosys stat report."""
    for line in text.splitlines():
        match = re.match(r"^\s*(\d+)\s+(?:[\d.]+\s+)?cells\s*$", line) or re.match(r"^\s*Number of cells:\s*(\d+)", line)
        if match:
            return int(match.group(1))
    raise ValueError("the synthesis report gives no cell count")


# Run of the logic testbench

TESTBENCH_LINES = {
    "lock": re.compile(r"^power_tb: lock at cycle (\d+), band (\d), ICP (\d)$"),
    "sweep": re.compile(r"^power_tb: sweep (\d) at cycle (\d+), found ([01]), crossing (\d+)$"),
    "end": re.compile(r"^power_tb: lock ([01]), band (\d), CAL_FAIL ([01]), LOL ([01]) at cycle (\d+)$"),
    "done": re.compile(r"^power_tb: done at ([\d.]+) ns$"),
}
SWEEPS = 2


def read_activity_log(text, band):
    """Lock, sweeps and end of the logic testbench's run; fails unless pt_ctrl locked in band and stayed there."""
    found = {"sweep": []}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("power_tb:"):
            continue
        for kind, pattern in TESTBENCH_LINES.items():
            match = pattern.match(line)
            if match:
                break
        else:
            raise ValueError(f"the testbench stopped: {line}")
        if kind == "sweep":
            found["sweep"].append(match.groups())
        elif kind in found:
            raise ValueError(f"the testbench printed its {kind} line twice")
        else:
            found[kind] = match.groups()
    missing = [kind for kind in ("lock", "end", "done") if kind not in found]
    if missing:
        raise ValueError(f"the testbench printed no {', '.join(missing)} line")

    # Lock in the band of the analog run, kept to the end
    lock_cycle, lock_band, icp = (int(value) for value in found["lock"])
    if lock_band != band:
        raise ValueError(f"pt_ctrl locked in band {lock_band}, the analog run in band {band}")
    locked, end_band, failed, lost, cycles = (int(value) for value in found["end"])
    if not locked or end_band != band or failed or lost:
        raise ValueError(f"pt_ctrl ended with LOCK {locked}, band {end_band}, CAL_FAIL {failed}, LOL {lost}")

    # Both sweeps must find the same crossing
    sweeps = found["sweep"]
    if [int(number) for number, *_ in sweeps] != list(range(1, SWEEPS + 1)):
        raise ValueError(f"the testbench ran {len(sweeps)} monitor sweeps, expected {SWEEPS}")
    if any(flag != "1" for _, _, flag, _ in sweeps) or len({crossing for *_, crossing in sweeps}) != 1:
        raise ValueError("the monitor sweeps did not find one crossing")
    return {"lock_cycle": lock_cycle, "icp": icp, "cycles": cycles, "crossing": int(sweeps[0][3]),
            "sweep_cycles": [int(cycle) for _, cycle, _, _ in sweeps], "end_ns": float(found["done"][0])}
