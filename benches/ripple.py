#!/usr/bin/env python3
"""Supply ripple jitter with the control held"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from parade_tap import blocks, lockpoint, ripple, spice  # noqa: E402

RIPPLE_PP = 0.020
RIPPLE_HZ = 100e6
HOLD_OHMS = 1e9

# Start the window after 1 ns, which is over four time constants of the VREG pole (above 600 MHz) and lets the
# first wavefront cross the line at the lowest lock
SETTLE = 1.0e-9

# Judge 6.5 ns, not a whole ripple period, with VDD at its peak 0.3 ns into the window. At the tt lock point at
# 3.2 GHz the added jitter reaches its extremes 0.43 ns after those of VDD, 0.73 ns and 5.73 ns into the window,
# and any lag from -0.1 ns to 1.0 ns keeps both inside. A run whose fitted extremes fall outside fails.
WINDOW = 6.5e-9
RIPPLE_PHASE_DEG = 90 - 360 * RIPPLE_HZ * (SETTLE + 0.3e-9)
EXTREME_MARGIN = 0.1e-9

# Run 0.3 clock periods past the window, which holds the last rippled edge because no edge may move by more
# than a quarter period
TAIL_PERIODS = 0.3

# Cap the step at 2 ps: the tt lock point at 3.2 GHz added 1.31 ps with 1 ps, 1.38 ps with 2 ps and 1.14 ps with 4 ps
MAX_STEP = 2e-12
RUN_MINUTES = 15

# Points closer than this share one run
SAME_VCTRL = 0.5e-3
SAME_CLOCK = 0.01


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def pump_code(band):
    with open(ROOT / "model" / "control.toml", "rb") as handle:
        codes = tomllib.load(handle).get("icp_by_band")
    if not isinstance(codes, list) or len(codes) != 4:
        raise ValueError("model/control.toml: icp_by_band must give a code for each of the 4 bands")
    return codes[band]


def copy_lines(prefix, band, vctrl, supply_source):
    """One copy of the line and its loads on its own supply, with VCTRL held on C_loop and the pump idle."""
    supply = f"{prefix}vdd"
    code = pump_code(band)
    icp0 = supply if code & 1 else "0"
    icp1 = supply if code & 2 else "0"
    node = f"{prefix}vctrl"
    return [
        f"V{supply} {supply} 0 {supply_source}",
        *lockpoint.core_lines(prefix, band, supply, node),
        f"Xcp{prefix} 0 {supply} 0 {supply} 0 {icp0} {icp1} {prefix}vbn {prefix}vbp {node} {supply} 0 pt_cp",
        f"Vhold{prefix} {prefix}hold 0 {vctrl:.5f}",
        f"Rhold{prefix} {prefix}hold {node} {HOLD_OHMS:g}",
        f"Cvctrl{prefix} {node} 0 {{0.15f*wire}}",
    ]


def saved():
    names = []
    for prefix in "rq":
        names += [f"v(xcore{prefix}.p8)", f"v(xcore{prefix}.n8)", f"v({prefix}vreg)", f"v({prefix}vctrl)"]
    names += ["v(xcoreq.p0)", "v(xcoreq.n0)"]
    return names


def deck(env, band, vctrl, f_clock, stop, data, options=lockpoint.SOLVER_OPTIONS[0]):
    vdd = float(env["vdd"])
    period = 1 / f_clock
    vectors = " ".join(saved())
    lines = [
        f"* ripple at VCTRL {vctrl:.4f} V, band {band}",
        *lockpoint.includes(env),
        "",
        "* input clock, shared by both copies",
        lockpoint.clock_source(period, vdd),
        "",
        "* copy with ripple on VDD",
        *copy_lines("r", band, vctrl, f"sin({vdd:g} {RIPPLE_PP / 2:g} {RIPPLE_HZ:g} 0 0 {RIPPLE_PHASE_DEG:.4g})"),
        "",
        "* copy without ripple",
        *copy_lines("q", band, vctrl, f"{vdd:g}"),
        "",
        "* Start C_loop at the lock value, because the hold resistor alone would take milliseconds",
        f".ic v(rvctrl)={vctrl:.5f} v(qvctrl)={vctrl:.5f}",
        "",
        f".save {vectors}",
        options,
        ".control",
        f"tran 1p {stop:.4g} 0 {MAX_STEP:.0e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {vectors}",
        f"echo {spice.MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_point(env, name, point, f_clock, folder):
    """Added jitter, VREG ripple, quiet P8 delay and VCTRL drift of one point."""
    period = 1 / f_clock
    stop = SETTLE + WINDOW + TAIL_PERIODS * period
    data = f"{name}.txt"
    print(f"ripple: {name} point, band {point['band']}, VCTRL {point['vctrl']:.4f} V, clock {f_clock / 1e9:.3f} GHz",
          flush=True)
    lockpoint.run_converged(lambda options: deck(env, point["band"], point["vctrl"], f_clock, stop, data, options),
                            folder, name, RUN_MINUTES)
    path = Path(folder) / data
    wave = spice.read_wrdata(path)
    path.unlink()
    if wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s")

    result = evaluate(wave, point["vctrl"], f_clock)
    first, second = sorted(result["extremes_s"])
    print(f"ripple: {name} point adds {result['added_pp_s'] * 1e12:.3f} ps pp, extremes {(first - SETTLE) * 1e9:.2f} "
          f"and {(second - SETTLE) * 1e9:.2f} ns into the window", flush=True)
    return result


def evaluate(wave, vctrl, f_clock):
    """Added jitter, VREG and VCTRL ripple, quiet P0-to-P8 delay and VCTRL drift from the waveforms of one run."""
    missing = [name for name in ["time"] + saved() if name not in wave]
    if missing:
        raise ValueError(f"the waveform has no {', '.join(missing)}")
    period = 1 / f_clock
    end = SETTLE + WINDOW
    t = wave["time"]

    # Compare every P8 edge with the same edge of the quiet copy
    rippled = (wave["v(xcorer.p8)"], wave["v(xcorer.n8)"])
    quiet = (wave["v(xcoreq.p8)"], wave["v(xcoreq.n8)"])
    times, shifts = ripple.edge_shifts(t, rippled, quiet, SETTLE, WINDOW, period)
    return {
        "added_pp_s": ripple.added_pp(t, rippled, quiet, SETTLE, WINDOW, period, 1 / RIPPLE_HZ, EXTREME_MARGIN),
        "extremes_s": ripple.extremes(times, shifts, 1 / RIPPLE_HZ),
        "vreg_pp_v": ripple.ripple_pp(t, wave["v(rvreg)"], wave["v(qvreg)"], SETTLE, end),
        "vctrl_pp_v": ripple.ripple_pp(t, wave["v(rvctrl)"], wave["v(qvctrl)"], SETTLE, end),
        "delay_s": ripple.line_delay(t, (wave["v(xcoreq.p0)"], wave["v(xcoreq.n0)"]), quiet, SETTLE),
        "vreg_v": float(wave["v(qvreg)"][t >= SETTLE].mean()),
        "vctrl_drift_v": float(wave["v(qvctrl)"][-1] - vctrl),
    }


def same_point(first, second, f_first, f_second):
    return (first["band"] == second["band"] and abs(first["vctrl"] - second["vctrl"]) < SAME_VCTRL
            and abs(f_first - f_second) < SAME_CLOCK * f_first)


def main():
    env = blocks.signoff_environment("ripple", frequency=True)
    fin = env["fin"]
    folder = env["folder"]
    started = cpu_seconds()
    print(f"ripple: corner {env['corner']}, {fin / 1e9:.1f} GHz, {RIPPLE_PP * 1e3:.0f} mV pp at "
          f"{RIPPLE_HZ / 1e6:.0f} MHz on VDD", flush=True)

    # Find the lock point at the input
    points = {"lock": (lockpoint.lock_point(env, fin, folder / "lock"), fin)}
    lock = points["lock"][0]
    print(f"ripple: VREFSR {lock['vrefsr']:.4f} V, VREFLO {lock['vreflo']:.4f} V", flush=True)
    spent = {"lock search": cpu_seconds() - started}

    # The lowest lock that the search allows is a corner's point, not an input frequency's, so only the point at
    # the top of the input range runs it. Below the top, the lock point is the figure.
    f_range = lockpoint.input_range()
    if ripple.carries_lowest(fin, f_range):
        mark = cpu_seconds()
        lowest = lockpoint.lowest_lock(env, fin, folder / "lock")
        spent["lowest lock search"] = cpu_seconds() - mark
        print(f"ripple: lowest lock bounded by {lowest['flag']}", flush=True)

        # A lowest lock on the longest period of the range is the lock point there when the search accepts the same
        # band at that input, which the point at the bottom of the range runs and judges itself, so it is not run
        # twice. The search there reuses this process's line runs.
        repeated = False
        if lowest["flag"] == "range_low":
            mark = cpu_seconds()
            at_low = lockpoint.lock_point(env, f_range[0], folder / "lock")
            spent["search at the bottom of the range"] = cpu_seconds() - mark
            repeated = same_point(at_low, lowest, f_range[0], lowest["f_lock_hz"])
        if repeated:
            print(f"note: the corner's lowest lock is the lock point at {f_range[0] / 1e9:g} GHz (band "
                  f"{lowest['band']}, VCTRL {lowest['vctrl']:.4f} V), which the {f_range[0] / 1e9:g} GHz point of "
                  "this bench runs, so the figure here is the lock point's")
        else:
            points["lowest"] = (lowest, lowest["f_lock_hz"])
            print("note: this point carries the corner's lowest lock for both input frequencies")
    else:
        print(f"note: the corner's lowest lock is carried by the {f_range[1] / 1e9:g} GHz point, so the figure here "
              "is the lock point's")

    # Run each point with and without ripple
    results = {}
    for name, (point, f_clock) in points.items():
        if name == "lowest" and same_point(points["lock"][0], point, fin, f_clock):
            print("ripple: the lowest lock is the lock point, one run serves both", flush=True)
            results[name] = results["lock"]
            continue
        mark = cpu_seconds()
        results[name] = measure_point(env, f"ripple_{name}", point, f_clock, folder)
        spent[f"ripple_{name} run"] = cpu_seconds() - mark

    # Report each point, then the worse one
    for name, (point, f_clock) in points.items():
        result = results[name]
        print(f"note: {name} point: band {point['band']}, VCTRL {point['vctrl']:.4f} V, VREG {result['vreg_v']:.4f} V, "
              f"clock {f_clock / 1e9:.3f} GHz, added {result['added_pp_s'] * 1e12:.3f} ps pp, VREG ripple "
              f"{result['vreg_pp_v'] * 1e3:.3f} mV pp, VCTRL ripple {result['vctrl_pp_v'] * 1e3:.3f} mV pp, "
              f"P0 to P8 without ripple {result['delay_s'] * 1e12:.1f} ps, VCTRL drift "
              f"{result['vctrl_drift_v'] * 1e3:+.3f} mV")
    worst, figure = ripple.worst_point({name: result["added_pp_s"] for name, result in results.items()})
    cpu = cpu_seconds() - started
    print("note: cpu of the " + ", the ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items()))
    print(f"note: worse point {worst}, cpu {cpu:.0f} s")
    print(f"added_pp_ps = {figure * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"ripple: failed, {failure}", file=sys.stderr)
        sys.exit(1)
