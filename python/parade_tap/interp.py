"""Lane interpolator and monitor measurements"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from parade_tap import lockpoint, measure, spice
from parade_tap.measure import as_scalar, as_vector

CODES = 128
SELECTS = 4
UNITS = 16
TESTBENCH = "benches/rtl/lane_vectors_tb.sv"
DECODER = "rtl/pt_lane_dec.sv"
DONE = "lane_vectors_tb done"
VECTOR_LINE = re.compile(r"code (\d+) even ([01xzXZ]{4}) odd ([01xzXZ]{4}) weight ([01xzXZ]{16})")


# Lane vectors

def parse_vectors(text):
    """EVEN, ODD and WEIGHT levels of every lane code from the vector testbench, bit k at index k."""
    vectors = {}
    for line in text.splitlines():
        if not line.startswith("code"):
            continue
        match = VECTOR_LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"unreadable line {line!r}")
        code = int(match.group(1))
        if code >= CODES:
            raise ValueError(f"code {code} is out of range")
        if code in vectors:
            raise ValueError(f"code {code} printed twice")
        fields = match.groups()[1:]
        if any(bit in "xzXZ" for field in fields for bit in field):
            raise ValueError(f"code {code} has an unknown bit")
        even, odd, weight = ([int(bit) for bit in reversed(field)] for field in fields)

        # Reject selects that are not one-hot and weights that are not a thermometer code
        if sum(even) != 1 or sum(odd) != 1:
            raise ValueError(f"code {code}: EVEN or ODD is not one-hot")
        ones = sum(weight)
        if weight != [1] * ones + [0] * (UNITS - ones):
            raise ValueError(f"code {code}: WEIGHT is not a thermometer code")
        vectors[code] = {"even": even, "odd": odd, "weight": weight}

    if len(vectors) < CODES:
        raise ValueError(f"{len(vectors)} codes printed, {CODES} expected")
    if DONE not in text:
        raise ValueError("the vector testbench did not finish")
    return vectors


def lane_vectors(root, folder):
    """Run the lane decoder in Icarus over every code and return its vectors."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ValueError(f"{tool} not found, the lane vectors cannot be made")
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "lane_vectors_tb.vvp"

    # Compile with the testbench first, so its timescale covers the decoder
    sources = [str(root / TESTBENCH), str(root / DECODER)]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + sources,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise ValueError(f"iverilog failed: {(built.stderr or built.stdout).strip()}")

    # Run and read the vectors
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0:
        raise ValueError(f"vvp exit {ran.returncode}: {ran.stderr.strip()}")
    return parse_vectors(ran.stdout)


def bit_names():
    return ([f"EVEN{k}" for k in range(SELECTS)] + [f"ODD{k}" for k in range(SELECTS)]
            + [f"WEIGHT{k}" for k in range(UNITS)])


def levels(vector):
    """Logic level of each lane input of one code, by port name."""
    bits = vector["even"] + vector["odd"] + vector["weight"]
    return dict(zip(bit_names(), bits))


def code_sources(vectors, schedule, vdd, edge, prefix=""):
    """PWL sources that put each (time, code) of the schedule on the lane inputs, one net a port."""
    if not schedule:
        raise ValueError("empty code schedule")
    times = [as_scalar(time, "switch time") for time, _ in schedule]
    if any(later <= earlier + edge for earlier, later in zip(times, times[1:])):
        raise ValueError("code switch times must rise by more than one edge")
    steps = [levels(vectors[code]) for _, code in schedule]

    # Hold the first code from time zero and ramp each bit that changes
    lines = []
    for name in bit_names():
        points = [(0.0, steps[0][name])]
        for time, before, after in zip(times[1:], steps, steps[1:]):
            if before[name] != after[name]:
                points += [(time, before[name]), (time + edge, after[name])]
        pwl = " ".join(f"{time:.6e} {level * vdd:g}" for time, level in points)
        net = f"{prefix}{name}".lower()
        lines.append(f"V{net} {net} 0 PWL({pwl})")
    return lines


# Start state

OP_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def node_voltages(log):
    """Node voltages that 'print all' wrote after an operating point, device-internal nodes left out."""
    voltages = {}
    started = False
    for line in log.splitlines():
        if line.startswith("Doing analysis"):
            started = True
        match = OP_LINE.match(line) if started else None
        if match:
            try:
                voltages[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable node voltage {line.strip()!r}") from None
    if not voltages:
        raise ValueError("the log holds no node voltages")
    if not all(np.isfinite(value) for value in voltages.values()):
        raise ValueError("the operating point holds a NaN or infinite node voltage")
    return voltages


def sampler_precharge(instance, q, qb, vdd):
    """Nodes of a pt_sampler_n in its precharge phase, holding Q low."""
    inside = {"op": vdd, "on": vdd, "dp": vdd, "dn": vdd, "opb": 0.0, "onb": 0.0, "q1": vdd, "b1": vdd, "s": vdd / 2}
    nodes = {f"{instance}.{name}": value for name, value in inside.items()}
    nodes.update({q: 0.0, qb: vdd})
    return nodes


def initial_conditions(voltages):
    """.ic lines that start a transient with uic from the given node voltages."""
    if not voltages:
        raise ValueError("no node voltages to start from")
    return [f".ic v({node})={value:.6g}" for node, value in sorted(voltages.items())]


# Lane on the locked line

def lane_circuit(env, point, vectors, codes, code_edge, sampler=True, clock_loads=False):
    """Lock-point line, lane interpolator and its loads, with the (time, code) schedule on the lane inputs."""
    vdd = env["vdd"]
    period = 1 / env["fin"]
    band = point["band"]
    taps = " ".join(f"ph{k} nh{k}" for k in range(9))
    ph = " ".join(f"ph{k}" for k in range(8))
    nh = " ".join(f"nh{k}" for k in range(8))
    lane = " ".join(name.lower() for name in bit_names())
    lines = [
        *lockpoint.includes(env),
        "",
        "* supply, input clock and band",
        f"Vdd vdd 0 {vdd:g}",
        f"Vddi vddi 0 {vdd:g}",
        lockpoint.clock_source(period, vdd),
        f"Rck cksrc ckin {lockpoint.SOURCE_OHMS}",
        f"Vb0 b0 0 {vdd if band & 1 else 0:g}",
        f"Vb1 b1 0 {vdd if band & 2 else 0:g}",
        f"Vctrl vctrl 0 {point['vctrl']:.5f}",
        "",
        "* input buffer, bias, regulator, line and tap loads",
        "Xinbuf ckin ck ckb vdd 0 pt_inbuf",
        "Xbias vbn vbp vdd 0 pt_bias",
        f"Xcore ck ckb b0 b1 vctrl vbn ref fb hl0 hl1 hl2 {taps} vreg vdd 0 pt_core",
        "Cref ref 0 {0.15f*wire}",
        "Cfb fb 0 {0.15f*wire}",
        "Cvreg vreg 0 {0.15f*wire}",
        "",
        "* lane interpolator",
        f"Xinterp {ph} {nh} {lane} vbp ckout vddi 0 pt_interp",
        "",
    ]
    nets = ["ckin", "ck", "ckb", "ckout", "vbn", "vbp", "vctrl"]
    if sampler:
        lines += ["* monitor sampler on CKOUT, as in pt_dll", "Xmonitor ck ckb ckout mon monb vdd 0 pt_sampler_n", ""]
        nets += ["mon", "monb"]
    if clock_loads:
        lines += ["* logic clock divider and clock detector on CK, as in pt_dll", "Xdiv ck clkdiv vdd 0 pt_div8",
                  "Xckdet ck vbp ckloss vdd 0 pt_ckdet", ""]
        nets += ["clkdiv", "ckloss"]
    lines += [
        "* wire loads",
        *(f"C{net} {net} 0 {{0.15f*wire}}" for net in nets),
        "",
        "* lane code from the decoder",
        *code_sources(vectors, codes, vdd, code_edge),
        "",
    ]
    return lines


def operating_point_deck(env, point, vectors, code, code_edge, options, clock_loads=False):
    """Operating point at one code without the monitor sampler, whose latch leaves the solver several solutions."""
    lines = ["* lane operating point",
             *lane_circuit(env, point, vectors, [(0.0, code)], code_edge, sampler=False, clock_loads=clock_loads),
             options, ".control", "op", "print all", f"echo {spice.MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_state(env, point, vectors, code_edge, code=0, clock_loads=False, name="lane_op"):
    """Node voltages of the operating point, with the monitor sampler added in its precharge phase.

    The transient then starts from them with uic, because an operating point that holds the sampler often does
    not converge, and some that do leave the lane in a state that never switches.
    """
    log = lockpoint.run_converged(
        lambda options: operating_point_deck(env, point, vectors, code, code_edge, options, clock_loads),
        env["folder"], name, 10)
    voltages = node_voltages(log)
    voltages.update(sampler_precharge("xmonitor", "mon", "monb", env["vdd"]))
    return voltages


# Edge timing

def window_edges(edges, bounds):
    """The one edge inside each window [bounds[k], bounds[k + 1])."""
    edges = as_vector(edges, "edges", 0)
    bounds = as_vector(bounds, "window bounds", 2)
    measure.require_increasing(bounds, "window bounds")
    picked = []
    for k, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size != 1:
            raise ValueError(f"window {k} holds {inside.size} edges, expected one")
        picked.append(inside[0])
    return np.array(picked)


def edge_phases(edges, references, period):
    """Delay of each edge after the latest reference edge at or before it."""
    edges = as_vector(edges, "edges")
    references = as_vector(references, "reference edges")
    measure.require_increasing(references, "reference edges")
    period = as_scalar(period, "period", positive=True)
    latest = np.searchsorted(references, edges, side="right") - 1
    if np.any(latest < 0):
        raise ValueError("an edge comes before the first reference edge")
    delays = edges - references[latest]

    # A delay past one period means that a reference edge is missing
    if np.any(delays >= 1.05 * period):
        raise ValueError(f"an edge lies {np.max(delays) * 1e12:.1f} ps after its reference, over one period")
    return np.mod(delays, period)


def settling(edges, references, period, bound):
    """Phase of the last edge before bound less that of the edge one period before it, wrapped to half a period."""
    edges = as_vector(edges, "edges", 0)
    bound = as_scalar(bound, "bound")
    period = as_scalar(period, "period", positive=True)
    before = edges[edges < bound]
    if before.size < 2:
        raise ValueError(f"{before.size} edges ahead of {bound * 1e12:.0f} ps, two needed")
    phases = edge_phases(before[-2:], references, period)
    return float(np.mod(phases[1] - phases[0] + period / 2, period) - period / 2)


def linearity(phases, period):
    """INL and DNL of codes that turn once round the period, the step from the last code to the first counted.

    The ideal line rises one period over all the codes. The endpoint line passes through the first code,
    and the best-fit line is the same line moved to the mean deviation.
    """
    phases = as_vector(phases, "phases", 2)
    period = as_scalar(period, "period", positive=True)
    ideal = period / phases.size

    # Wrap every step into half a period either side
    steps = np.diff(np.append(phases, phases[0] + period))
    steps = np.mod(steps + period / 2, period) - period / 2
    turns = np.sum(steps) / period
    if abs(turns - 1) > 1e-6:
        raise ValueError(f"the codes turn {turns:.0f} times round the period, expected once")

    # Deviation from the ideal line at each code
    position = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    deviation = position - ideal * np.arange(phases.size)
    fitted = deviation - np.mean(deviation)
    worst = int(np.argmax(np.abs(deviation)))
    dnl = steps - ideal
    return {
        "inl": float(abs(deviation[worst])),
        "inl_code": worst,
        "inl_fit": float(np.max(np.abs(fitted))),
        "dnl": float(np.max(np.abs(dnl))),
        "dnl_code": int(np.argmax(np.abs(dnl))),
        "steps": steps,
        "deviation": deviation,
    }


# Monitor

def sampler_levels(t, clock, q, qb, vdd, start, stop):
    """Q of each decision whose clock rises from start to stop, read just before the next clock rise."""
    t = as_vector(t, "time", 2)
    q = as_vector(q, "Q", 2)
    qb = as_vector(qb, "QB", 2)
    if not t.size == q.size == qb.size:
        raise ValueError("time, Q and QB differ in length")
    half = as_scalar(vdd, "VDD", positive=True) / 2
    rises = measure.crossings(t, clock, half, "rise")
    inside = np.flatnonzero((rises >= start) & (rises < stop))
    if inside.size == 0:
        raise ValueError("no clock edge in the window")
    if inside[-1] + 1 >= rises.size:
        raise ValueError("the last decision has no following clock edge")

    # Read the latch a tenth of a period ahead of the next evaluation
    results = []
    for k in inside:
        read = rises[k + 1] - 0.1 * (rises[k + 1] - rises[k])
        q_level = np.interp(read, t, q)
        qb_level = np.interp(read, t, qb)
        if (q_level > half) == (qb_level > half):
            raise ValueError(f"Q and QB agree at {read * 1e12:.0f} ps, the decision is unresolved")
        results.append(int(q_level > half))
    return results


def sweep_crossing(counts, samples):
    """Index of the first count of at least half the samples after one below half, None when there is none."""
    samples = measure.as_count(samples, "samples")
    counts = list(counts)
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or not 0 <= count <= samples:
            raise ValueError(f"count {count!r} is not a whole number from 0 to {samples}")
    for k in range(1, len(counts)):
        if 2 * counts[k] >= samples and 2 * counts[k - 1] < samples:
            return k
    return None


def code_count(levels, samples):
    """Count of ones over samples decisions, scaled from the decisions read, and whether they all agree."""
    samples = measure.as_count(samples, "samples")
    levels = list(levels)
    if not levels:
        raise ValueError("no decisions")
    if any(level not in (0, 1) for level in levels):
        raise ValueError(f"decisions {levels!r} are not all 0 or 1")
    ones = sum(levels)
    return round(samples * ones / len(levels)), ones in (0, len(levels))


def waveform_crossing(offsets):
    """Fractional index at which the output-to-input offset rises through zero, interpolated."""
    offsets = as_vector(offsets, "offsets", 2)
    for k in range(1, offsets.size):
        if offsets[k - 1] < 0 <= offsets[k]:
            return k - 1 + float(-offsets[k - 1] / (offsets[k] - offsets[k - 1]))
    return None


def signed_offsets(edges, references, period):
    """Each edge less its nearest reference edge, within half a period either side."""
    edges = as_vector(edges, "edges")
    references = as_vector(references, "reference edges", 2)
    measure.require_increasing(references, "reference edges")
    period = as_scalar(period, "period", positive=True)
    later = np.clip(np.searchsorted(references, edges), 1, references.size - 1)
    before = edges - references[later - 1]
    after = edges - references[later]
    offsets = np.where(np.abs(before) < np.abs(after), before, after)
    if np.any(np.abs(offsets) > 0.55 * period):
        raise ValueError("an edge lies over half a period from every reference edge")
    return offsets
