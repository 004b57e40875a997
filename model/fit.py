"""Model parameters from the block decks"""

import math
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "python") not in sys.path:
    sys.path.insert(0, str(ROOT / "python"))

from parade_tap import blocks, spice  # noqa: E402

from model.params import BandCurve, Params, PumpCurve  # noqa: E402

DECKS = ROOT / "benches" / "blocks"
SPICE = ROOT / "spice"
ASSEMBLIES = ("pt_line", "pt_core", "pt_dll")
BANDS = range(4)
CODES = range(4)

FIT_DECKS = ("startup", "ladder", "pump", "cloop", "pfd", "interp_delay", "line")
CLOOP_CODE = 2

# The fit reads only settle_ns of the start-up deck, which the run fixes before the PRESET release at 200 ns, so
# its copy stops 1 ns after the release in place of running on to the band step at 340 ns. The deck measures the
# release and the band step only when it runs to 340 ns, as the block_startup bench runs it.
STARTUP_STOP = "201n"

# Settled VREG at the tuning clock and at the top of the input range, from below the curve's VREG
SETTLE_DECKS = {"settle_low": None, "settle_high": 3.2e9}

# A fit for one input clock runs the settle deck at that clock alone, under this name
ONE_CLOCK_SETTLE = "settle"

# Start 20 mV low, because 40 mV left the operating point without a solution at ss_cold in band 0
SETTLE_START_BELOW = 0.02
SETTLE_DRIFT_MAX_MV = 1.0

# The settle decks run pt_core as the line deck does, so each starts its operating point from the one before: 5 to 8
# Newton iterations in place of 700 to 1,300 of gmin stepping, with the same settled VREG. Nodes that a settle deck
# drives or holds take no start.
START_FROM = {"settle_low": "line", "settle_high": "settle_low", ONE_CLOCK_SETTLE: "line"}
SETTLE_DRIVEN = ("vdd", "cksrc", "vctrl", "b0", "b1", "vreg")
NO_OPERATING_POINT = re.compile(r"op failed|operating point|initial timepoint", re.IGNORECASE)

# Ratio of the 1/e^2 to the 1/e time of a first-order settling, which is 2
PRESET_ORDER = (1.7, 2.3)

# Regulator pole from VREG steps whose line runs above this VREG, averaged from 50 ps after the step
LINE_VREG_MIN = 0.25
POLE_WINDOW_START = 50e-12

NOTES = [
    "band curves: line deck, one transient at the tuning clock with every band swept down from VH in steps",
    "line delay: sum of the eight stage delays P0 to P8, each from a tap crossing to the next tap's crossing, "
    "so a delay longer than the period is measured; NaN where P8 swings less than VREG or a stage takes "
    "longer than half a period, and at every lower step of the band",
    "ck_to_p0_s and t_r_s: input clock edge to P0, and P0 rising edge to the decision of the harmonic sampler "
    "on P2, at the step whose line delay is nearest the tuning clock period",
    "interp_delay_s: P0 rising edge to CKOUT at code 0, band 0 at VCTRL = VDD - 0.11 V",
    "reg_pole_hz: median time constant of the VREG response to the VCTRL steps where the line runs",
    "pump: DC currents with INC or DEC held, leak_a the largest idle current over the sweep",
    "c_loop_f: pump current over the VCTRL slope with INC held and with DEC held, ICP code 2",
    "preset_rise_s, preset_fall_s: time for PRESET to take VCTRL 1 - 1/e of the way to its level from 0 V and "
    "from VDD, pump idle",
    "pfd_offset_s: steady VCTRL drift with REF and FB in phase, over the VCTRL slope that the ICP code 2 current gives C_loop at the deck's VCTRL",
    "t_start_s: settle_ns of the start-up deck, run to 1 ns after the PRESET release, or 0 for a bench that starts "
    "bias and pump at their operating point",
    "follower_shift_v: VCTRL offset of the settle deck's VREG from the band curve at the lock point that the "
    "search rule gives on the curves at the tuning clock, and at 3.2 GHz for the slope in ln(fin); a fit for one "
    "input clock takes it at that clock and has no slope",
]

INCLUDE_RE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
CORNER_PARAM_RE = re.compile(r"^\s*\.param\b.*\b(vdd|rspread|cspread|wire)\s*=", re.IGNORECASE)

# Plausible range of each figure in the unit it is printed in, to catch a slip of a unit prefix
RANGES = {
    "vctrl_v": (0.0, 1.0),
    "vreg_v": (0.0, 1.0),
    "delay_ps": (10.0, 5000.0),
    "ck_to_p0_ps": (5.0, 2000.0),
    "current_ua": (1.0, 500.0),
    "pump_ua": (-1.0, 500.0),
    "running": (0.0, 1.0),
    "leak_na": (-2000.0, 2000.0),
    "slope_mv_per_ns": (0.5, 5000.0),
    "overlap_ps": (0.0, 200.0),
    "blind_ps": (1.0, 300.0),
    "t_r_ps": (3.0, 300.0),
    "clock_ghz": (0.5, 10.0),
    "drift_uv": (-5000.0, 5000.0),
    "threshold_v": (0.0, 1.0),
    "interp_ps": (3.0, 500.0),
    "edges": (0.0, 100.0),
    "settle_ns": (0.05, 2000.0),
    "drift_mv": (-50.0, 50.0),
    "_v": (-0.1, 1.0),
}


class FitError(RuntimeError):
    pass


def prepare(text, header, netlist, name="deck"):
    """Deck text with its own model and cell includes replaced by the corner header and netlist."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise FitError(f"{name}: the deck has no title line")

    # Sort the include lines
    body = []
    for line in lines[1:]:
        if CORNER_PARAM_RE.match(line):
            raise FitError(f"{name}: the deck sets a corner parameter itself: {line.strip()}")
        match = INCLUDE_RE.match(line)
        if not match:
            body.append(line)
            continue
        target = match.group(1).strip("\"'")
        stem = Path(target).stem
        if target.lower().endswith(".pm") or "/models/" in target:
            continue
        if Path(target).parent.name == "spice" and stem in ASSEMBLIES:
            body.append(f'.include "{SPICE / (stem + ".sp")}"')
            continue
        if Path(target).parent.name == "spice" and (SPICE / f"{stem}.sp").is_file():
            continue
        raise FitError(f"{name}: unknown include {target}")

    # Put the corner first, then the cells
    head = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    return "\n".join(head + body) + "\n"


def run_deck(name, header, netlist, folder, minutes=10, decks=DECKS):
    """Run one block deck at the corner and return its figures and the CPU seconds it took."""
    path = Path(decks) / f"{name}.sp"
    if not path.is_file():
        raise FitError(f"{name}: no deck {path}")
    text = prepare(path.read_text(), header, netlist, name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # A step stop with KLU (ff at -40 C: the line deck at 4.135 ns, the interpolator deck at 0.605 ns) came back
        # at the same time on the default solver in every run recorded, so the fit halves the step at once
        log = spice.run(text, folder, name, minutes, halve_first=True)
    except spice.SimulationError as failure:
        raise FitError(str(failure)) from failure
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return spice.values(log), cpu


def figure(figures, name, unit=None):
    """One printed figure, checked against the range of its unit."""
    if name not in figures:
        raise FitError(f"no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise FitError(f"{name} = {value} is not a number")
    unit = unit or next((key for key in RANGES if name.endswith(key)), None)
    if unit is not None:
        low, high = RANGES[unit]
        if not low <= value <= high:
            raise FitError(f"{name} = {value:g} is outside {low:g} to {high:g}, a unit slip")
    return value


def flag(figures, name):
    value = figure(figures, name)
    if value not in (0.0, 1.0):
        raise FitError(f"{name} = {value:g} is not 0 or 1")
    return int(value)


def steps_of(figures, prefix):
    """Step indices printed under prefix, which must run from 0 without a gap."""
    found = set()
    for key in figures:
        match = re.fullmatch(rf"{re.escape(prefix)}(\d+)_vctrl_v", key)
        if match:
            found.add(int(match.group(1)))
    if sorted(found) != list(range(len(found))):
        raise FitError(f"{prefix}: steps {sorted(found)} do not run from 0 without a gap")
    if len(found) < 2:
        raise FitError(f"{prefix}: {len(found)} steps, a curve needs two or more")
    return range(len(found))


def window_average(tau, start, width):
    """Mean of exp(-t/tau) over start to start + width."""
    return tau / width * (math.exp(-start / tau) - math.exp(-(start + width) / tau))


def step_time_constant(before, after, settled, start, width):
    """Time constant of a first-order step from VREG before it, averaged after it, and settled."""
    fraction = (after - settled) / (before - settled)
    if not 0.0 < fraction < window_average(1e-6, start, width):
        raise FitError(f"VREG step response {before:.4f}, {after:.4f}, {settled:.4f} V is not a first-order decay")
    low, high = 1e-13, 1e-6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if window_average(middle, start, width) < fraction:
            low = middle
        else:
            high = middle
    return middle


def line_figures(figures):
    """Band curves, tap timing and regulator pole from the line deck."""
    clock_hz = figure(figures, "tuning_clock_ghz", "clock_ghz") * 1e9
    half_period = 0.5 / clock_hz
    curves, clock_edges, constants, late = {}, [], [], 0
    for band in BANDS:
        rows = []
        running = True
        for step in steps_of(figures, f"band{band}_step"):
            key = f"band{band}_step{step}_"
            vctrl = figure(figures, key + "vctrl_v")
            vreg = figure(figures, key + "vreg_v")

            # Steps run down in VCTRL, and once the line stops no lower step counts
            running = running and bool(flag(figures, key + "running"))
            delay = math.nan
            if running:
                late += figure(figures, key + "late_edges") > 0
                delay = figure(figures, key + "delay_ps") * 1e-12
                clock_edges.append((delay, figure(figures, key + "ck_to_p0_ps") * 1e-12,
                                    figure(figures, key + "t_r_ps") * 1e-12))

            # Take the pole from the steps down where the line runs above VREG_LO
            if step and running and vreg > LINE_VREG_MIN:
                before = figure(figures, key + "vreg_before_v")
                after = figure(figures, key + "vreg_after_v")
                constants.append(step_time_constant(before, after, vreg, POLE_WINDOW_START, 2 * half_period))
            rows.append((vctrl, vreg, delay))
        rows.sort()
        vctrl, vreg, delay = (np.array(column) for column in zip(*rows))
        curves[band] = BandCurve(vctrl=vctrl, vreg=vreg, delay=delay)
    if not clock_edges:
        raise FitError("the line passed no edge at any step")
    if not constants:
        raise FitError("no step gave a VREG response for the regulator pole")

    # Take the tap timing where the line delay is nearest the clock period
    timing = min(clock_edges, key=lambda row: abs(row[0] - 2 * half_period))[1:]
    pole_hz = 1 / (2 * math.pi * float(np.median(constants)))
    return curves, clock_hz, timing, pole_hz, late


def settle_point(bands, clock_hz, vref_sr):
    """Band that the search rule accepts on the curves as taken at one clock period, its VCTRL and VREG there.

    The follower shift differs between bands, because a faster band draws more line current at the same VREG.
    """
    period = 1 / clock_hz
    for band in sorted(bands):
        curve = bands[band]
        running = np.isfinite(curve.delay)
        delay, vctrl = curve.delay[running], curve.vctrl[running]
        if delay.size < 2 or not delay.min() <= period <= delay.max():
            continue
        hold = float(np.interp(math.log(period), np.log(delay[::-1]), vctrl[::-1]))
        if hold >= vref_sr or band == max(bands):
            return band, hold, float(np.interp(hold, curve.vctrl, curve.vreg))
    raise FitError("no band of the line deck reaches one clock period, so the settle deck has no operating point")


def settle_deck(folder, name, band, vctrl, vreg, clock_hz, decks=DECKS, start=None):
    """Copy of the settle deck at a band, VCTRL and clock, in the fit's own folder, its operating point started
    from the node voltages in start."""
    text = (Path(decks) / "settle.sp").read_text()
    setting = (f".param fclock={clock_hz:.6g} edge=25p vhold={vctrl:.4f} vstart={vreg - SETTLE_START_BELOW:.4f} "
               f"band0={band & 1} band1={band >> 1}")
    text, count = re.subn(r"(?m)^\.param fclock=.*$", setting, text)
    if count != 1:
        raise FitError("the settle deck has no .param fclock line to set")

    # Put the start ahead of the control block
    if start:
        text, count = re.subn(r"(?m)^\.control\b", lambda match: nodeset_lines(start) + "\n" + match.group(0), text,
                              count=1)
        if count != 1:
            raise FitError("the settle deck has no .control line")
    target = Path(folder) / "decks"
    target.mkdir(parents=True, exist_ok=True)
    (target / f"{name}.sp").write_text(text)
    return target


def nodeset_lines(start):
    """.nodeset lines of node voltages, six nodes a line."""
    items = [f"v({node})={volts:.6g}" for node, volts in sorted(start.items())]
    return "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def operating_point(folder, name):
    """Initial transient solution of a deck run in the folder, less the nodes a settle deck drives, or {}."""
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        return {}
    try:
        return spice.initial_solution(path.read_text(errors="replace"), SETTLE_DRIVEN)
    except ValueError:
        return {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_settle(name, held, clock_hz, header, netlist, folder, minutes, decks, start):
    """Run a settle deck from start, and once more without it when no operating point is found from there.

    Returns the deck's figures and the CPU seconds of both runs.
    """
    before = children_cpu()
    try:
        found, _ = run_deck(name, header, netlist, folder, minutes,
                            settle_deck(folder, name, *held, clock_hz, decks, start))
        return found, children_cpu() - before
    except FitError as failure:
        if not start or not NO_OPERATING_POINT.search(str(failure)):
            raise
    print(f"fit: {name} found no operating point from the {START_FROM[name]} deck's, so it runs again without it",
          flush=True)
    found, _ = run_deck(name, header, netlist, folder, minutes, settle_deck(folder, name, *held, clock_hz, decks))
    return found, children_cpu() - before


def startup_deck(folder, decks=DECKS):
    """Copy of the start-up deck that stops just after the PRESET release, in the fit's own folder."""
    text = (Path(decks) / "startup.sp").read_text()
    text, count = re.subn(r"(?m)^(\.param\b.*\btstop=)\S+", rf"\g<1>{STARTUP_STOP}", text)
    if count != 1:
        raise FitError("the start-up deck has no .param line with tstop to set")
    target = Path(folder) / "decks"
    target.mkdir(parents=True, exist_ok=True)
    (target / "startup.sp").write_text(text)
    return target


def follower_point(figures, curve, clock):
    """Shift of the settled VREG along VCTRL from a settle deck run at the lock point of its clock on the curve."""
    if abs(figure(figures, "settle_clock_ghz", "clock_ghz") * 1e9 - clock) > 1e6:
        raise FitError(f"the settle deck ran at {figures['settle_clock_ghz']:g} GHz, not {clock / 1e9:g} GHz")
    drift = figure(figures, "settle_drift_mv")
    if abs(drift) > SETTLE_DRIFT_MAX_MV:
        raise FitError(f"VREG still moved {drift:+.2f} mV over two periods of the settle deck")
    vreg = figure(figures, "settle_vreg_v")
    if not curve.vreg[0] <= vreg <= curve.vreg[-1]:
        raise FitError(f"settle deck: VREG {vreg:.4f} V is outside the band curve")
    return figure(figures, "settle_vctrl_v") - float(np.interp(vreg, curve.vreg, curve.vctrl))


def follower_figures(low, high, curves, clock_hz):
    """Shift of the settled VREG along VCTRL at the tuning clock, and its slope in ln(fin).

    Each settle deck runs at the lock point of its own clock, in the band curve given for it.
    """
    shift_low = follower_point(low, curves[0], clock_hz)
    shift_high = follower_point(high, curves[1], SETTLE_DECKS["settle_high"])
    return shift_low, (shift_high - shift_low) / math.log(SETTLE_DECKS["settle_high"] / clock_hz)


def pump_figures(figures):
    """Pump curves at every ICP code and the largest idle leakage in the window, signed.

    The tracking reference turns the pump off below its threshold, so a current under the 1 uA of a plausible
    pump figure is taken only at the low end of a curve, below every point of 1 uA or more.
    """
    pump = {}
    for code in CODES:
        points = []
        for step in steps_of(figures, f"icp{code}_step"):
            names = [f"icp{code}_step{step}_{side}_current_ua" for side in ("up", "dn")]
            points.append((figure(figures, f"icp{code}_step{step}_vctrl_v"),
                           *(figure(figures, name, "pump_ua") * 1e-6 for name in names), names))
        points.sort(key=lambda point: point[0])
        for side in (1, 2):
            plausible = [index for index, point in enumerate(points) if point[side] >= 1e-6]
            if not plausible:
                raise FitError(f"icp{code} {('up', 'dn')[side - 1]} current stays under 1 uA, a unit slip")
            below = [point[3][side - 1] for point in points[plausible[0]:] if point[side] < 1e-6]
            if below:
                raise FitError(f"{below[0]} is under 1 uA above a point of 1 uA or more, a unit slip")
        vctrl, up, down = (np.array([point[column] for point in points]) for column in range(3))
        pump[code] = PumpCurve(vctrl=vctrl, i_up=up, i_dn=down)
    leaks = [figure(figures, f"idle_step{step}_leak_na") * 1e-9 for step in steps_of(figures, "idle_step")]
    return pump, max(leaks, key=abs)


def loop_capacitance(figures, curve):
    """C_loop from the VCTRL slope under the source and the sink current of the same code."""
    up = float(np.interp(figure(figures, "up_vctrl_v"), curve.vctrl, curve.i_up))
    down = float(np.interp(figure(figures, "dn_vctrl_v"), curve.vctrl, curve.i_dn))
    up_slope = figure(figures, "up_slope_mv_per_ns") * 1e6
    down_slope = figure(figures, "dn_slope_mv_per_ns") * 1e6
    return (up / up_slope + down / down_slope) / 2, (up_slope + down_slope) / 2


def preset_settling(figures):
    """Time constants of PRESET pulling VCTRL up from 0 V and down from VDD, each checked for a first-order decay."""
    constants = []
    for direction in ("rise", "fall"):
        first = figure(figures, f"preset_{direction}_ns", "settle_ns")
        second = figure(figures, f"preset_{direction}_second_ns", "settle_ns")
        if not PRESET_ORDER[0] <= second / first <= PRESET_ORDER[1]:
            raise FitError(f"PRESET {direction} reaches 1/e at {first:.3f} ns and 1/e^2 at {second:.3f} ns, "
                           "which is not a first-order settling")
        constants.append(first * 1e-9)
    return tuple(constants)


def steady_drift(groups):
    """Steady value of a drift that settles geometrically, from three equally spaced group means."""
    first, second, third = groups
    curvature = first + third - 2 * second
    if abs(curvature) <= 0.05 * (abs(first - third) + 1e-12):
        return third
    ratio = (third - second) / (second - first) if second != first else math.inf
    if 0.0 <= ratio < 0.9:
        return (first * third - second * second) / curvature

    # A drift that still moves one way has not settled, so the last group is the nearest estimate.
    # A small C_loop does this, because VCTRL then walks through the pump's curve within the run.
    if (first - second) * (second - third) > 0 and first * third > 0:
        return third
    raise FitError(f"drifts {first:g}, {second:g}, {third:g} do not settle")


def detector_figures(figures, pump_curve, c_loop):
    """Zero-charge offset, overlap and blind time from the phase detector deck.

    The drift is turned into a time with the pump current at the deck's own VCTRL, because the current of the
    tracking reference changes along VCTRL.
    """
    groups = [figure(figures, f"group{k}_drift_uv", "drift_uv") * 1e-6 for k in range(3)]
    drift = steady_drift(groups)
    vctrl = figure(figures, "vctrl_v")
    current = (float(np.interp(vctrl, pump_curve.vctrl, pump_curve.i_up))
               + float(np.interp(vctrl, pump_curve.vctrl, pump_curve.i_dn))) / 2
    if current <= 0:
        raise FitError(f"the pump is off at the detector deck's VCTRL of {vctrl:.3f} V")
    slope = current / c_loop
    offset = -drift / slope
    return offset, figure(figures, "overlap_ps") * 1e-12, figure(figures, "blind_ps") * 1e-12


def fit_corner(header, netlist, folder, corner, vdd, minutes=30, runner=None, decks=DECKS, settled_start=False,
               monitor=True, fin_hz=None):
    """Run the block decks at a corner and fit the model's parameters.

    A bench that starts bias and pump at their operating point passes settled_start, and the start-up deck is not
    run, because the replica loop has then settled at time 0 (t_start_s = 0). A bench that never reads the monitor
    passes monitor=False, and the interpolator deck is not run (interp_delay_s = None). A bench that runs at one
    input clock passes it as fin_hz, and one settle deck at that clock gives the follower shift there, with no
    slope (follower_shift_slope_v = None).
    """
    runner = runner or run_deck
    folder = Path(folder)
    start = time.monotonic()
    left_out = {"startup": settled_start, "interp_delay": not monitor}
    names = [name for name in FIT_DECKS if not left_out.get(name)]
    if fin_hz is not None and not fin_hz > 0:
        raise FitError(f"the input clock of a one-clock fit must be positive, not {fin_hz!r}")

    # Refuse to start without the start-up deck
    if runner is run_deck and "startup" in names and not (Path(decks) / "startup.sp").is_file():
        raise FitError(f"no start-up deck {Path(decks) / 'startup.sp'}, so t_start_s cannot be fitted")

    # Run every deck
    found, cpu = {}, {}
    for name in names:
        left = minutes - (time.monotonic() - start) / 60
        if left <= 0:
            raise FitError(f"the fit ran out of its {minutes:g} minutes before the {name} deck")
        source = decks
        if runner is run_deck and name == "startup":
            source = startup_deck(folder, decks)
        found[name], cpu[name] = runner(name, header, netlist, folder, left, source)
        print(f"fit: {name} deck took {cpu[name]:.1f} s of CPU", flush=True)

    # Settle the line at the lock point of the slowest band that reaches the tuning clock
    try:
        bands, clock_hz = line_figures(found["line"])[:2]
    except ValueError as garbled:
        raise FitError(str(garbled)) from garbled
    vref_sr = figure(found["ladder"], "vrefsr_v", "threshold_v")
    settle_clocks = SETTLE_DECKS if fin_hz is None else {ONE_CLOCK_SETTLE: fin_hz}
    held = {name: settle_point(bands, clock or clock_hz, vref_sr) for name, clock in settle_clocks.items()}
    for name, clock in settle_clocks.items():
        left = minutes - (time.monotonic() - start) / 60
        if left <= 0:
            raise FitError(f"the fit ran out of its {minutes:g} minutes before the {name} deck")
        if runner is run_deck:
            found[name], cpu[name] = run_settle(name, held[name], clock or clock_hz, header, netlist, folder, left,
                                                decks, operating_point(folder, START_FROM[name]))
        else:
            found[name], cpu[name] = runner(name, header, netlist, folder, left, decks)
        print(f"fit: {name} deck took {cpu[name]:.1f} s of CPU", flush=True)

    # Fit each group of figures
    try:
        bands, clock_hz, (ck_to_p0, t_r), pole_hz, late = line_figures(found["line"])
        if fin_hz is None:
            shift, shift_slope = follower_figures(found["settle_low"], found["settle_high"],
                                                  [bands[held[name][0]] for name in SETTLE_DECKS], clock_hz)
            follower_note = ("settle decks in band {} at VCTRL {:.4f} V and band {} at {:.4f} V: ".format(
                held["settle_low"][0], held["settle_low"][1], held["settle_high"][0], held["settle_high"][1])
                + f"the curves move {shift * 1e3:+.1f} mV at the tuning clock and "
                f"{shift_slope * 1e3:+.1f} mV per unit of ln(fin)")
        else:
            band, vctrl, _ = held[ONE_CLOCK_SETTLE]
            shift = follower_point(found[ONE_CLOCK_SETTLE], bands[band], fin_hz)
            shift_slope = None
            follower_note = (f"settle deck in band {band} at VCTRL {vctrl:.4f} V: the curves move "
                             f"{shift * 1e3:+.1f} mV at {fin_hz / 1e9:g} GHz, the only input clock this fit serves")
        pump, leak = pump_figures(found["pump"])
        c_loop, _ = loop_capacitance(found["cloop"], pump[CLOOP_CODE])
        preset_rise, preset_fall = preset_settling(found["cloop"])
        offset, overlap, blind = detector_figures(found["pfd"], pump[CLOOP_CODE], c_loop)
        ladder = found["ladder"]
        params = Params(
            corner=corner,
            vdd=float(vdd),
            tuning_clock_hz=clock_hz,
            bands=bands,
            pump=pump,
            c_loop_f=c_loop,
            leak_a=leak,
            pfd_offset_s=offset,
            overlap_s=overlap,
            blind_s=blind,
            reg_pole_hz=pole_hz,
            t_r_s=t_r,
            vref_lo_v=figure(ladder, "vreflo_v", "threshold_v"),
            vref_sr_v=figure(ladder, "vrefsr_v", "threshold_v"),
            vref_hi_v=figure(ladder, "vrefhi_v", "threshold_v"),
            preset_vctrl_v=figure(found["cloop"], "preset_vctrl_v"),
            t_start_s=0.0 if settled_start else figure(found["startup"], "settle_ns") * 1e-9,
            ck_to_p0_s=ck_to_p0,
            interp_delay_s=figure(found["interp_delay"], "interp_ps") * 1e-12 if monitor else None,
            preset_rise_s=preset_rise,
            preset_fall_s=preset_fall,
            follower_shift_v=shift,
            follower_shift_slope_v=shift_slope,
            follower_clock_hz=clock_hz if fin_hz is None else fin_hz,
            notes=NOTES + [f"line steps with a stage edge arriving after the step: {late}", follower_note,
                           "CPU of the decks: " + ", ".join(f"{name} {cpu[name]:.1f} s" for name in cpu)]
            + (["start-up deck not run: the bench starts bias and pump at their operating point"]
               if settled_start else [])
            + (["interpolator deck not run: the parameter set has no monitor level"] if not monitor else []),
        )
    except ValueError as garbled:
        raise FitError(str(garbled)) from garbled
    print(f"fit: {corner} fitted in {sum(cpu.values()):.1f} s of CPU", flush=True)
    return params


def corner_files(corner, folder):
    """Header and netlist of a corner for a run outside signoff, from the limits file and the leaf cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = blocks.corner(corner)
    header = folder / "header.sp"
    header.write_text("\n".join([
        f"* corner {corner}",
        f".include {entry['models']}",
        f".temp {entry['temp']:g}",
        f".param vdd={entry['vdd']:g}",
        f".param rspread={entry['rspread']:g} cspread={entry['cspread']:g} wire={entry['wire']:g}",
    ]) + "\n")

    # Concatenate the leaf cells that the configuration lists
    table = tomllib.loads((ROOT / "signoff" / "parade_tap.toml").read_text())
    cells = [ROOT / cell["schematic"] for cell in table.get("cell", [])]
    if not cells:
        raise FitError("signoff/parade_tap.toml lists no cells")
    netlist = folder / "netlist.sp"
    netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    return header, netlist, entry["vdd"]


def main():
    import argparse

    parser = argparse.ArgumentParser(description="fit the model at one corner outside signoff")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args()
    folder = Path(args.folder or f"/tmp/pt_fit_{args.corner}")
    header, netlist, vdd = corner_files(args.corner, folder)
    try:
        params = fit_corner(header, netlist, folder, args.corner, vdd, args.minutes)
    except FitError as failure:
        print(f"fit: failed, {failure}", file=sys.stderr)
        raise SystemExit(1)
    (folder / "params.json").write_text(params.to_json())
    print(f"fit: parameters in {folder / 'params.json'}")


if __name__ == "__main__":
    main()
