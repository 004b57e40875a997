"""Lock point of the line

Call it from a command bench whose cell list holds every name in CELLS:

    from parade_tap import blocks, lockpoint

    env = blocks.signoff_environment("ripple", frequency=True)
    point = lockpoint.lock_point(env, env["fin"], env["folder"] / "lock")
    lowest = lockpoint.lowest_lock(env, env["fin"], env["folder"] / "lock")

env needs header, netlist and vdd. lock_point returns a dict with band, vctrl, vreg, delay_s, vrefsr and
vreflo for the band that the search accepts at f_in_hz. lowest_lock returns the same keys for the lowest lock
VREG that the search allows at the corner over the input range, together with f_lock_hz, the input frequency
that locks there, and flag, which names what bounds it (railsr, raillo, or range_low for the longest period
of the input range). Both raise LockError when the search would end in
CAL_FAIL or a run gives no delay, and spice.SimulationError when a run fails. Runs already made in the same
process are reused, so calling both costs little more than lowest_lock alone, and a line run starts its operating
point from an earlier one near it in VCTRL. Nothing is read from an earlier run of the bench: every bench searches
in its own run.
"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from parade_tap import measure, spice

ROOT = Path(__file__).resolve().parents[2]
CONTROL = ROOT / "model" / "control.toml"
LIMITS = ROOT / "signoff" / "parade_tap.limits.toml"

CELLS = ("pt_inbuf", "pt_stage", "pt_tapbuf", "pt_reg", "pt_bias", "pt_restore", "pt_sampler", "pt_interp",
         "pt_ladder")

EDGE = 20e-12
SOURCE_OHMS = 100
FIRST_EDGE = 50e-12
SETTLE = 1.1e-9
MEASURED_PERIODS = 2.2

# A 5 ps step read the delay 0.4 ps short of a 1 ps step at tt, under 0.2 mV of VCTRL, and 8 ps aborted
MAX_STEP = 4e-12

# d ln D / dVCTRL for the first secant step, near the 6.8 /V of band 1 at tt
FIRST_SLOPE = 7.0
MAX_STEP_V = 0.1
TOLERANCE = 1e-12
LOOSE_TOLERANCE = 3e-12
MIN_STEP_V = 0.005
MAX_RUNS = 6
VREG_TOLERANCE = 0.002
FREQUENCY_TOLERANCE = 0.02
FIRST_VGS = 0.25

# Delay ratio of neighbouring bands at one VCTRL, 1.3 to 1.6 over the corners, to pick the band to confirm
BAND_RATIO = 1.4

# A first step that may stop at a VREG floor aims 3 % long, so that it likely lands below the lock and bounds it
FLOOR_AIM = 1.03

RUN_MINUTES = 5

# Solver options tried in turn until the operating point converges. At ss_cold the line with its loads, pt_bias
# and pt_cp found no operating point with the defaults, and which shunt converged changed from point to point.
SOLVER_OPTIONS = (
    ".options method=trap rshunt=1e10 itl1=1000 itl6=100 klu",
    ".options method=trap rshunt=1e8 itl1=1000 itl6=100 klu",
    ".options method=trap rshunt=1e9 gmin=1e-11 itl1=1000 itl6=100 klu",
)
NO_OPERATING_POINT = re.compile(r"op failed|operating point|initial timepoint", re.IGNORECASE)

# A run starts its operating point from an earlier one this close in VCTRL. From 50 mV it took 8 iterations, from
# 136 mV at ff_hot 1458, three times as many as from zero.
STATE_RANGE_V = 0.06


_runs = {}
_states = {}


class LockError(ValueError):
    """The search has no lock point here."""


class LostEdge(ValueError):
    """The line dropped a wavefront, so it cannot carry the clock at this point."""


def search_flags(path=CONTROL):
    """Search flag of each band from the control table."""
    with open(path, "rb") as handle:
        flags = tomllib.load(handle).get("search_flag")
    if not isinstance(flags, list) or len(flags) != 4 or not set(flags) <= {"railsr", "raillo"}:
        raise ValueError(f"{path}: search_flag must list railsr or raillo for each of the 4 bands")
    return flags


def input_range(path=LIMITS):
    """Lowest and highest input frequency of the specification, in Hz."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return float(rows["range_low"]["max"]) * 1e9, float(rows["range_high"]["min"]) * 1e9
    except (KeyError, TypeError, ValueError) as missing:
        raise ValueError(f"{path}: no range_low max or range_high min") from missing


def check_cells(netlist_text):
    lowered = netlist_text.lower()
    missing = [name for name in CELLS if f".subckt {name} " not in lowered]
    if missing:
        raise ValueError(f"the netlist lacks {', '.join(missing)}; list them in the bench's cells")


def interp_lines(name, supply, tap_prefix=""):
    """Lane interpolator on the tap lines at code 0, the load that the tuning bench puts there."""
    ph = [f"{tap_prefix}ph{k}" for k in range(8)]
    nh = [f"{tap_prefix}nh{k}" for k in range(8)]
    selects = [supply, "0", "0", "0", supply, "0", "0", "0"] + ["0"] * 16
    bias = f"{tap_prefix}vbp"
    out = f"{tap_prefix}ckout"
    return [f"X{name} " + " ".join(ph + nh + selects + [bias, out, supply, "0"]) + " pt_interp",
            f"C{name}out {out} 0 {{0.15f*wire}}"]


def core_lines(prefix, band, supply, vctrl):
    """Input buffer, bias, regulator, line and every tap load of one copy, with its nodes prefixed.

    The band inputs are tied to the copy's own supply, as the logic drives them.
    """
    taps = " ".join(f"{prefix}ph{k} {prefix}nh{k}" for k in range(9))
    b0 = supply if band & 1 else "0"
    b1 = supply if band & 2 else "0"
    return [
        f"Rck{prefix} cksrc {prefix}ckin {SOURCE_OHMS}",
        f"Xinbuf{prefix} {prefix}ckin {prefix}ck {prefix}ckb {supply} 0 pt_inbuf",
        f"Xbias{prefix} {prefix}vbn {prefix}vbp {supply} 0 pt_bias",
        f"Xcore{prefix} {prefix}ck {prefix}ckb {b0} {b1} {vctrl} {prefix}vbn {prefix}ref {prefix}fb "
        f"{prefix}hl0 {prefix}hl1 {prefix}hl2 {taps} {prefix}vreg {supply} 0 pt_core",
        f"Cref{prefix} {prefix}ref 0 {{0.15f*wire}}",
        f"Cfb{prefix} {prefix}fb 0 {{0.15f*wire}}",
        f"Cvreg{prefix} {prefix}vreg 0 {{0.15f*wire}}",
        *interp_lines(f"interp{prefix}", supply, prefix),
    ]


def clock_source(period, vdd):
    high = period / 2 - EDGE
    return f"Vck cksrc 0 pulse(0 {vdd:g} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {high:.6g} {period:.6g})"


def includes(env):
    return [
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{ROOT / "spice" / "pt_line.sp"}"',
        f'.include "{ROOT / "spice" / "pt_core.sp"}"',
    ]


def line_deck(env, band, vctrl, period, stop, data, options=SOLVER_OPTIONS[0], nodeset=None):
    vdd = float(env["vdd"])
    lines = [f"* line at VCTRL {vctrl:.4f} V, band {band}", *includes(env), "",
             f"Vdd vdd 0 {vdd:g}", clock_source(period, vdd), f"Vctrl vctrl 0 {vctrl:.5f}",
             *core_lines("", band, "vdd", "vctrl"), "",
             *(f".nodeset v({node})={value:.6g}" for node, value in (nodeset or {}).items()),
             ".save v(ref) v(fb) v(vreg)",
             options,
             ".control",
             f"tran 1p {stop:.4g} 0 {MAX_STEP:.0e}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {data} v(ref) v(fb) v(vreg)",
             f"echo {spice.MARKER}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def ladder_deck(env):
    return "\n".join([
        "* rail thresholds", *includes(env)[:2], "",
        f"Vdd vdd 0 {float(env['vdd']):g}",
        "Xladder vreflo vrefsr vrefhi vdd 0 pt_ladder",
        ".control",
        "op",
        "let vreflo_v = v(vreflo)",
        "let vrefsr_v = v(vrefsr)",
        "let vrefhi_v = v(vrefhi)",
        "print vreflo_v vrefsr_v vrefhi_v",
        f"echo {spice.MARKER}",
        ".endc",
        ".end",
    ]) + "\n"


def run_converged(build, folder, name, minutes):
    """Run the deck that build makes for each set of solver options in turn, until its operating point converges."""
    for options in SOLVER_OPTIONS:
        try:
            return spice.run(build(options), folder, name, minutes=minutes)
        except spice.SimulationError as failure:
            if not NO_OPERATING_POINT.search(str(failure)) or options == SOLVER_OPTIONS[-1]:
                raise
            print(f"{name}: no operating point with {options.split(maxsplit=2)[-1]}, trying the next options",
                  flush=True)


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints, or an empty dict."""
    try:
        return spice.initial_solution(log, ("node", "vdd", "vctrl", "cksrc"))
    except ValueError:
        return {}


def nearest_state(env, band, vctrl, f_clock):
    """Operating point of the earlier line run within STATE_RANGE_V of vctrl closest to this one, the same band first,
    or None."""
    key = run_key(env, band, vctrl, f_clock)
    known = [(k[4] != band, abs(k[5] - key[5]), abs(k[6] - key[6]), k) for k in _states
             if k[1:4] == key[1:4] and abs(k[5] - key[5]) <= STATE_RANGE_V]
    return _states[min(known)[3]] if known else None


def restored_delays(t, ref, fb, vdd, start):
    """REF-to-FB delay of every wavefront whose REF edge rises after start.

    The k-th rising FB edge belongs to the k-th rising REF edge, because the line starts empty. An empty result
    means that no such wavefront reached FB.
    """
    half = measure.as_scalar(vdd, "VDD", positive=True) / 2
    start = measure.as_scalar(start, "start")
    ref_edges = measure.crossings(t, ref, half, "rise")
    fb_edges = measure.crossings(t, fb, half, "rise")
    if fb_edges.size > ref_edges.size:
        raise ValueError(f"{fb_edges.size} FB edges for {ref_edges.size} REF edges")
    count = fb_edges.size
    delays = fb_edges - ref_edges[:count]
    if np.any(delays <= 0):
        raise ValueError("an FB edge comes before its REF edge")

    # A lost edge shifts the pairing by one cycle
    if count > 1:
        spacing = np.diff(ref_edges)
        if np.any(np.abs(np.diff(delays)) > 0.25 * np.median(spacing)):
            raise LostEdge("the delay jumps between wavefronts, an edge was lost")
    return delays[ref_edges[:count] >= start]


def reading(wave, vdd, start):
    """Last settled delay, or None when no wavefront arrived, and mean VREG from start on."""
    for name in ("time", "v(ref)", "v(fb)", "v(vreg)"):
        if name not in wave:
            raise ValueError(f"the waveform has no {name}")
    t = wave["time"]
    if t[-1] <= start:
        raise ValueError(f"the waveform ends at {t[-1]:.4g} s, before {start:.4g} s")
    vreg = float(np.mean(wave["v(vreg)"][t >= start]))
    try:
        delays = restored_delays(t, wave["v(ref)"], wave["v(fb)"], vdd, start)
    except LostEdge:
        return None, vreg
    return (float(delays[-1]) if delays.size else None), vreg


def thresholds(env, run_dir):
    """VREFSR, VREFLO and VREFHI from an operating point of the ladder."""
    key = ("ladder", env["header"], env["netlist"], float(env["vdd"]))
    if key not in _runs:
        log = spice.run(ladder_deck(env), run_dir, "ladder", minutes=RUN_MINUTES)
        found = spice.values(log)
        missing = [name for name in ("vrefsr_v", "vreflo_v", "vrefhi_v") if name not in found]
        if missing:
            raise spice.SimulationError(f"ladder: no {', '.join(missing)} in the log")
        _runs[key] = {name[:-2]: found[name] for name in ("vrefsr_v", "vreflo_v", "vrefhi_v")}
    return _runs[key]


def run_key(env, band, vctrl, f_clock):
    return ("line", env["header"], env["netlist"], float(env["vdd"]), band, round(vctrl, 5), round(f_clock, -5))


def line_point(env, band, vctrl, f_clock, run_dir):
    """Delay (None when no wavefront arrives within MEASURED_PERIODS) and VREG of one band at one VCTRL."""
    key = run_key(env, band, vctrl, f_clock)
    if key in _runs:
        return _runs[key]
    period = 1 / f_clock
    stop = SETTLE + MEASURED_PERIODS * period
    name = f"line_b{band}_{sum(1 for k in _runs if k[0] == 'line')}"
    data = f"{name}.txt"

    # Start the operating point from a near earlier run, which saves the gmin stepping (a fifth of a run). The first
    # run skips the plain Newton start, which fails on the line, at ss_cold only after 1000 iterations.
    state = nearest_state(env, band, vctrl, f_clock)
    first = not any(k[1:4] == key[1:4] for k in _states)
    log = None
    if state or first:
        options = SOLVER_OPTIONS[0] if state else f"{SOLVER_OPTIONS[0]} noopiter"
        try:
            log = spice.run(line_deck(env, band, vctrl, period, stop, data, options, state), run_dir, name,
                            minutes=RUN_MINUTES)
        except spice.SimulationError as failure:
            if not NO_OPERATING_POINT.search(str(failure)):
                raise
            print(f"{name}: no operating point {'from the earlier run' if state else 'by gmin stepping'}, "
                  "trying the solver options in turn", flush=True)
    if log is None:
        log = run_converged(lambda options: line_deck(env, band, vctrl, period, stop, data, options), run_dir, name,
                            RUN_MINUTES)
    state = operating_point(log)
    if state:
        _states[key] = state
    path = Path(run_dir) / data
    wave = spice.read_wrdata(path)
    path.unlink()
    if wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s")
    delay, vreg = reading(wave, float(env["vdd"]), SETTLE)
    shown = f"{delay * 1e12:.1f} ps" if delay is not None else "no arrival"
    print(f"lockpoint: band {band}, VCTRL {vctrl:.4f} V, {f_clock / 1e9:.3f} GHz: D {shown}, VREG {vreg:.4f} V",
          flush=True)
    _runs[key] = (delay, vreg)
    return delay, vreg


def run_line(env, band, vctrl, f_clock, run_dir):
    """line_point at VCTRL to the 10 uV of the deck, kept among the runs of the process for the searches to read."""
    vctrl = round(vctrl, 5)
    key = run_key(env, band, vctrl, f_clock)
    if key not in _runs:
        _runs[key] = line_point(env, band, vctrl, f_clock, run_dir)
    return _runs[key]


def log_slope(points, period):
    """-d ln D / dVCTRL from the two timed points closest to D = period, or None."""
    timed = sorted((abs(math.log(d / period)), v, d) for v, d in points if d is not None)
    if len(timed) < 2 or timed[0][1] == timed[1][1]:
        return None
    slope = -math.log(timed[0][2] / timed[1][2]) / (timed[0][1] - timed[1][1])
    return slope if slope > 0 else None


def next_vctrl(points, period, top, slope=None):
    """Next VCTRL of the search for D = period, from (VCTRL, D) points; D None is a delay beyond the run.

    slope is a d ln D / dVCTRL to use while the points give none, such as one read on the band at another clock.
    """
    longer = [(v, d) for v, d in points if d is None or d >= period]
    shorter = [(v, d) for v, d in points if d is not None and d < period]
    low = max(longer) if longer else None
    high = min(shorter) if shorter else None
    timed = sorted((abs(math.log(d / period)), v, d) for v, d in points if d is not None)
    if not timed:
        return min(low[0] + 0.05, top)

    # Step from the closest delay along the measured slope
    slope = log_slope(points, period) or slope or FIRST_SLOPE
    step = math.log(timed[0][2] / period) / slope
    guess = timed[0][1] + min(max(step, -MAX_STEP_V), MAX_STEP_V)

    # Fall back to the bracket when the step leaves it, because the curve bends
    if low is not None and high is not None:
        width = high[0] - low[0]
        margin = min(0.1 * width, 0.5e-3)
        if low[0] + margin <= guess <= high[0] - margin:
            return guess
        if low[1] is None:
            return (low[0] + high[0]) / 2
        guess = low[0] + math.log(low[1] / period) * width / math.log(low[1] / high[1])
        return min(max(guess, low[0] + 0.1 * width), high[0] - 0.1 * width)
    if low is not None:
        guess = max(guess, low[0] + 0.001)
    return min(guess, top)


def band_runs(env, band, f_clock=None):
    """(VCTRL, D, VREG, clock) of every run of the band, or of those at one clock."""
    key = run_key(env, band, 0, f_clock or 0)
    runs = [(k[5], value[0], value[1], k[6]) for k, value in _runs.items()
            if k[0] == "line" and k[1:5] == key[1:5] and (f_clock is None or k[6] == key[6])]
    return sorted(runs, key=lambda run: (run[0], run[3]))


def other_clocks(env, band, f_clock):
    """Runs of the band at other clocks as lists of (VCTRL, D), the nearest clock first."""
    groups = {}
    for vctrl, delay, _, clock in band_runs(env, band):
        if clock != round(f_clock, -5):
            groups.setdefault(clock, []).append((vctrl, delay))
    return [groups[clock] for clock in sorted(groups, key=lambda clock: abs(clock - f_clock))]


def band_slope(env, band, f_clock, period):
    """Slope of ln D read on the same band at another clock, or None."""
    slopes = [log_slope(points, period) for points in other_clocks(env, band, f_clock)]
    slopes = [slope for slope in slopes if slope is not None]
    return slopes[0] if slopes else None


def proxy_vctrl(env, band, f_clock, period):
    """VCTRL at which the band reaches the period on its runs at the nearest other clock, or None."""
    for points in other_clocks(env, band, f_clock):
        timed = sorted((abs(math.log(d / period)), v, d) for v, d in points if d is not None)
        if timed:
            slope = log_slope(points, period) or FIRST_SLOPE
            return timed[0][1] + math.log(timed[0][2] / period) / slope
    return None


def lock_in_band(env, band, f_lock, top, run_dir, f_clock=None, guess=None, floor=None):
    """VCTRL, VREG and delay of the run closest to D = 1 / f_lock in the band, or None below a VREG floor.

    Every run of the band at the clock counts, so runs of an earlier search are not made again. While none of them
    has a delay, the first run goes where the band's runs at another clock reach the period, else to guess.
    With a floor, the search returns None as soon as a run longer than the period reads a VREG at or above it.
    VREG rises with VCTRL at a fixed clock and the lock lies above every such run, so its VREG is higher still.
    """
    period = 1 / f_lock
    f_clock = f_lock if f_clock is None else f_clock
    slope = band_slope(env, band, f_clock, period)
    first = proxy_vctrl(env, band, f_clock, period)
    first = guess if first is None else first
    if first is not None and floor is not None:
        first -= math.log(FLOOR_AIM) / (slope or FIRST_SLOPE)
    for count in range(MAX_RUNS + 1):
        runs = band_runs(env, band, f_clock)
        timed = sorted((abs(d - period), v, d, vreg) for v, d, vreg, _ in runs if d is not None)
        if timed and timed[0][0] <= TOLERANCE:
            _, vctrl, delay, vreg = timed[0]
            return {"band": band, "vctrl": vctrl, "vreg": vreg, "delay_s": delay}
        if floor is not None and any((d is None or d > period) and vreg >= floor for _, d, vreg, _ in runs):
            return None
        for vctrl, delay, _, _ in runs:
            if vctrl >= top and (delay is None or delay > period):
                shown = "beyond the run" if delay is None else f"{delay * 1e12:.1f} ps"
                raise LockError(f"band {band} is still {shown} long at the RAILHI threshold {top:.4f} V")
        if count == MAX_RUNS:
            break

        # Run the first guess while no run has a delay, then step along the secant
        if not timed and first is not None:
            vctrl, first = min(first, top), None
        else:
            vctrl = next_vctrl([(v, d) for v, d, _, _ in runs], period, top, slope)
        run_line(env, band, vctrl, f_clock, run_dir)

    # Take the closest run when the secant has not met the tolerance
    if timed and timed[0][0] <= LOOSE_TOLERANCE:
        _, vctrl, delay, vreg = timed[0]
        return {"band": band, "vctrl": vctrl, "vreg": vreg, "delay_s": delay}
    raise LockError(f"band {band}: no delay within {LOOSE_TOLERANCE * 1e12:.0f} ps of {period * 1e12:.1f} ps "
                    f"after {MAX_RUNS} runs")


def first_vctrl(env, band, target, f_clock):
    """VCTRL expected to give a VREG, from the band's run nearest that VREG, at this clock when it has one.

    A band without runs takes the median follower V_GS of every run so far. A run already within VREG_TOLERANCE
    is taken as it stands, so that it is not made again.
    """
    for clock in (f_clock, None):
        own = sorted((abs(vreg - target), v, vreg) for v, _, vreg, _ in band_runs(env, band, clock))
        if own:
            _, vctrl, vreg = own[0]
            return vctrl if abs(vreg - target) <= VREG_TOLERANCE else vctrl + target - vreg
    known = [key[5] - value[1] for key, value in _runs.items() if key[0] == "line"]
    return target + (float(np.median(known)) if known else FIRST_VGS)


def longer_above(env, band, target, f_low):
    """VCTRL, delay, VREG and clock of the band's lowest run at f_low that bounds the line as longer than 1 / f_low
    where VREG meets target, or None.

    VREG rises and the delay falls with VCTRL at a fixed clock, so a run with VREG above the target window and a delay
    beyond the period leaves the delay at the target longer still.
    """
    bounds = [(vctrl, delay, vreg, f_low) for vctrl, delay, vreg, _ in band_runs(env, band, f_low)
              if vreg >= target + VREG_TOLERANCE and (delay is None or delay > 1 / f_low)]
    return min(bounds) if bounds else None


def band_vctrl_at_vreg(env, band, target, vctrl, f_start, f_range, run_dir):
    """VCTRL, delay, VREG and clock at which VREG meets target with the clock at the line's own delay.

    A run that already shows the band longer than the longest period at the target stands for that point.
    """
    f_low, f_high = f_range
    f_clock = min(max(f_start, f_low), f_high)
    for _ in range(MAX_RUNS):
        bound = longer_above(env, band, target, f_low)
        if bound:
            return bound
        delay, vreg = run_line(env, band, vctrl, f_clock, run_dir)
        f_next = f_low if delay is None else min(max(1 / delay, f_low), f_high)
        if abs(vreg - target) <= VREG_TOLERANCE and abs(f_next - f_clock) <= FREQUENCY_TOLERANCE * f_clock:
            return vctrl, delay, vreg, f_clock
        vctrl += target - vreg
        f_clock = f_next
    raise LockError(f"band {band}: VREG did not settle within {VREG_TOLERANCE * 1e3:.0f} mV of {target:.4f} V")


def threshold_reading(env, band, flag, levels, f_in_hz, run_dir):
    """VCTRL of the band's search threshold, and its delay there at the input clock."""
    if flag == "railsr":
        return levels["vrefsr"], run_line(env, band, levels["vrefsr"], f_in_hz, run_dir)[0]
    start = first_vctrl(env, band, levels["vreflo"], f_in_hz)
    vctrl, delay, _, _ = band_vctrl_at_vreg(env, band, levels["vreflo"], start, f_in_hz, (f_in_hz, f_in_hz), run_dir)
    return vctrl, delay


def predicted_band(delay, period):
    """Band expected to be accepted, from the delay of band 0 at VREFSR."""
    if delay is None or delay >= period:
        return 0
    for band in (1, 2):
        if delay * BAND_RATIO ** band >= period:
            return band
    return 3


def ratio_guess(vctrl, delay, period):
    """VCTRL expected to lock the band above one that reads delay at vctrl, or None."""
    if delay is None:
        return None
    return vctrl + math.log(delay * BAND_RATIO / period) / FIRST_SLOPE


def search_lock_point(env, f_in_hz, run_dir):
    """Lock point, with the reading of the band rejected below it (None for band 0).

    The bands are ordered by their delay at the threshold, so a band rejected there rejects every band under it,
    and the accepted band needs only its own reading and that of the band below it. Band 0 is read first, and
    BAND_RATIO picks the band to confirm from its delay. Readings out of that order raise LockError.
    """
    check_cells(Path(env["netlist"]).read_text())
    levels = thresholds(env, run_dir)
    flags = search_flags()
    period = 1 / measure.as_scalar(f_in_hz, "input frequency", positive=True)
    readings = {}

    def accepted(band):
        if band not in readings:
            readings[band] = threshold_reading(env, band, flags[band], levels, f_in_hz, run_dir)
            longest = [math.inf if delay is None else delay for _, (_, delay) in sorted(readings.items())]
            if longest != sorted(longest):
                raise LockError("the bands read out of order at their thresholds: " + ", ".join(
                    f"band {key} {'beyond the run' if delay is None else f'{delay * 1e12:.1f} ps'}"
                    for key, (_, delay) in sorted(readings.items())))
        delay = readings[band][1]
        return delay is None or delay >= period

    # Read band 0, then confirm the band that its delay points to
    band = 0 if accepted(0) else predicted_band(readings[0][1], period)
    while True:
        if band and accepted(band - 1):
            band -= 1
        elif accepted(band):
            break
        elif band == 3:
            raise LockError(f"the search fails at {f_in_hz / 1e9:.3f} GHz: every band is shorter than "
                            f"{period * 1e12:.1f} ps at its threshold, band 3 {readings[3][1] * 1e12:.1f} ps")
        else:
            band += 1

    # Lock the band, aiming first by the band below when its own reading has no delay
    rejected = None
    guess = None
    if band:
        vctrl, delay = readings[band - 1]
        rejected = {"band": band - 1, "vctrl": vctrl, "delay_s": delay}
        guess = max(ratio_guess(vctrl, delay, period), readings[band][0] + MIN_STEP_V)
    print(f"lockpoint: band {band} accepted at {f_in_hz / 1e9:.3f} GHz"
          + (f", band {band - 1} rejected" if band else ""), flush=True)
    point = lock_in_band(env, band, f_in_hz, levels["vrefhi"], run_dir, guess=guess)
    point.update(vrefsr=levels["vrefsr"], vreflo=levels["vreflo"])
    return point, rejected


def longer_at_or_above(env, band, vctrl, f_clock):
    """Whether a run of the band at or above vctrl is longer than the period, which makes it longer at vctrl too."""
    return any(v >= round(vctrl, 5) and (d is None or d > 1 / f_clock) for v, d, _, _ in band_runs(env, band, f_clock))


def railsr_candidate(env, band, vctrl, vrefhi, f_in_hz, f_range, run_dir, guess=None, floor=None, below=None):
    """Lowest lock of a band flagged by RAILSR, with its kind and the band's delay at the threshold.

    The lock lies at the threshold when that delay is in the input range (kind railsr), with the clock read at the
    delay. A band slower than the range there locks its longest period higher up (kind range_low, and no point
    when it cannot come under floor), and a band faster than the range is rejected at every input frequency
    (kind faster, no point). A band expected to be slower than the range, because it reads beyond the run at the
    input or the band below it (its delay below) scaled by BAND_RATIO is, is locked first at the longest period, and
    its reading at the threshold is made only when no run of that lock at or above the threshold is longer than
    the period.
    """
    f_low, f_high = f_range

    # Lock the longest period first when the band looks slower than the range at the threshold
    f_clock = min(max(f_in_hz, f_low), f_high)
    known = _runs.get(run_key(env, band, vctrl, f_clock))
    if known is not None:
        slower = known[0] is None and f_clock != f_low
    else:
        slower = below is not None and below * BAND_RATIO > 1 / f_low
    if slower and run_key(env, band, vctrl, f_low) not in _runs:
        try:
            point = lock_in_band(env, band, f_low, vrefhi, run_dir, guess=guess, floor=floor)
        except LockError as failure:
            print(f"lockpoint: band {band} at {f_low / 1e9:.3f} GHz: {failure}; reading VREFSR", flush=True)
        else:
            if longer_at_or_above(env, band, vctrl, f_low):
                if point is not None:
                    point.update(f_lock_hz=f_low, flag="range_low")
                return "range_low", point, None

    # Reuse the lock search's reading at the input, or start at the longest period, which the line carries best
    if known is None:
        f_clock = f_low
    delay, vreg = run_line(env, band, vctrl, f_clock, run_dir)
    if delay is None and f_clock != f_low:
        f_clock = f_low
        delay, vreg = run_line(env, band, vctrl, f_clock, run_dir)

    if delay is None or delay > 1 / f_low:
        point = lock_in_band(env, band, f_low, vrefhi, run_dir, guess=guess, floor=floor)
        if point is not None:
            point.update(f_lock_hz=f_low, flag="range_low")
        return "range_low", point, delay
    if delay < 1 / f_high:
        return "faster", None, delay
    if abs(1 / delay - f_clock) > FREQUENCY_TOLERANCE * f_clock:
        f_clock = 1 / delay
        delay, vreg = run_line(env, band, vctrl, f_clock, run_dir)
        if delay is None:
            raise LockError(f"band {band} loses its wavefronts at VCTRL {vctrl:.4f} V and {f_clock / 1e9:.3f} GHz")
    return "railsr", {"band": band, "vctrl": vctrl, "vreg": vreg, "delay_s": delay, "f_lock_hz": f_clock,
                      "flag": "railsr"}, delay


def raillo_candidate(env, band, vreflo, vrefhi, f_range, run_dir, guess=None, floor=None):
    """Lowest lock of a band flagged by RAILLO: at VREG = VREFLO, or at the longest period of the range.

    Returns its kind (raillo, range_low or faster) and the point, None when it cannot come under floor.
    """
    f_low, f_high = f_range
    vctrl, delay, vreg, f_clock = band_vctrl_at_vreg(env, band, vreflo, first_vctrl(env, band, vreflo, f_low),
                                                     f_low, f_range, run_dir)

    # A band slower than the range at VREFLO locks its longest period higher up
    if delay is None or delay > 1 / f_low:
        point = lock_in_band(env, band, f_low, vrefhi, run_dir, guess=guess, floor=floor)
        if point is not None:
            point.update(f_lock_hz=f_low, flag="range_low")
        return "range_low", point
    if delay < 1 / f_high:
        return "faster", None
    return "raillo", {"band": band, "vctrl": vctrl, "vreg": vreg, "delay_s": delay, "f_lock_hz": f_clock,
                      "flag": "raillo"}


def search_lowest_lock(env, f_in_hz, run_dir):
    """Lowest lock VREG that the search allows at the corner over the input range.

    A band flagged by RAILSR is read at VCTRL = VREFSR and counts when its delay there lies in the input range,
    or at its lock on the longest period of the range when it is slower than that at VREFSR. A band flagged by
    RAILLO is read where VREG meets VREFLO, or where its delay is the longest period of the range when it is
    slower than that at VREFLO. It counts only at periods where the band below it locks under VREFSR, because
    the search reaches it only then. Every candidate is read with the clock at its own delay. A lock on the longest
    period is searched only as far as it could still come under the lowest candidate so far.
    """
    check_cells(Path(env["netlist"]).read_text())
    levels = thresholds(env, run_dir)
    flags = search_flags()
    f_range = input_range()
    candidates, reasons = [], []
    below = None
    for band in range(4):
        floor = min((candidate["vreg"] for candidate in candidates), default=None)
        guess = ratio_guess(levels["vrefsr"], below, 1 / f_range[0])
        if flags[band] == "railsr":

            # A band under one read at the input clock is read there too, and is faster than the range when that one is
            above = [delay for higher in range(band + 1, 4) for vctrl, delay, _, _ in band_runs(env, higher, f_in_hz)
                     if vctrl == round(levels["vrefsr"], 5)]
            if above and min(math.inf if delay is None else delay for delay in above) < 1 / f_range[1]:
                reasons.append(f"band {band} is faster than the input range, as a band above it is at VREFSR")
                continue
            if above:
                run_line(env, band, levels["vrefsr"], f_in_hz, run_dir)
            kind, point, below = railsr_candidate(env, band, levels["vrefsr"], levels["vrefhi"], f_in_hz, f_range,
                                                  run_dir, guess, floor, below)
            if kind == "faster":
                reasons.append(f"band {band} at VREFSR ({below * 1e12:.1f} ps) is faster than the input range")
                continue
            if point is None:
                reasons.append(f"band {band} locks the longest period above VREG {floor:.4f} V")
            else:
                candidates.append(point)

            # The bands above are never reached once this one is accepted over the whole range
            if kind == "range_low":
                reasons.append(f"bands above {band} are never reached, because band {band} is accepted over the "
                               "whole range")
                break
            continue

        kind, point = raillo_candidate(env, band, levels["vreflo"], levels["vrefhi"], f_range, run_dir, guess, floor)
        if kind == "faster":
            reasons.append(f"band {band} cannot lock in the input range above VREFLO")
        elif point is None:
            reasons.append(f"band {band} locks the longest period above VREG {floor:.4f} V")
        elif band and below is not None and below >= point["delay_s"]:
            reasons.append(f"band {band} at its lowest is {point['delay_s'] * 1e12:.1f} ps, where band {band - 1} "
                           "is still accepted")
        else:
            candidates.append(point)
    if not candidates:
        raise LockError("no band can lock in the input range: " + "; ".join(reasons))
    for reason in reasons:
        print(f"lockpoint: {reason}", flush=True)
    lowest = min(candidates, key=lambda candidate: candidate["vreg"])
    lowest.update(vrefsr=levels["vrefsr"], vreflo=levels["vreflo"])
    return lowest


def runs_made():
    return sum(1 for key in _runs if key[0] == "line")


def lock_point(env, f_in_hz, run_dir):
    """Band that the search accepts at f_in_hz, with its lock VCTRL, VREG and REF-to-FB delay."""
    return search_lock_point(env, f_in_hz, run_dir)[0]


def lowest_lock(env, f_in_hz, run_dir):
    """Lowest lock VREG that the search allows at the corner over the input range (see search_lowest_lock)."""
    return search_lowest_lock(env, f_in_hz, run_dir)
