#!/usr/bin/env python3
"""Model bench: fit, bandwidth and start cases"""

import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The repository root goes first, so that model is the package and not this script
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches" / "cocotb"))
sys.path.insert(2, str(ROOT / "python"))

from model.figures import model_bandwidth, sweep  # noqa: E402
from parade_tap import blocks  # noqa: E402
from model.search import CalibrationError, control_table, delta_sr_budget, delta_sr_range  # noqa: E402

FIN_LOW = 2.4e9
FIN_HIGH = 3.2e9
FREQUENCIES = 9
SEARCH_FREQUENCIES = 81
FIT_MINUTES = 10
RATE_CHANGE_AT = 3e-6
RATE_CHANGES = ((2.4e9, 3.2e9), (3.2e9, 2.4e9), (2.8e9, 3.2e9), (2.8e9, 2.4e9), (2.6e9, 3.0e9), (3.0e9, 2.6e9))

# PDEN reaching the PFD after a REF edge, in periods
PDEN_SHARES = (0.0, 0.25, 0.5, 0.75)

SIGNATURE_RE = re.compile(r"[0-9a-f]{64}")


def environment():
    return blocks.signoff_environment("model", frequency=False)


def bandwidth_figures(params, control):
    """Least and greatest bandwidth over the input range, or None with the reason when a frequency has no lock."""
    rows, failures = [], []
    for fin in sweep(FIN_LOW, FIN_HIGH, FREQUENCIES):
        try:
            row = model_bandwidth(params, fin, control)
        except (CalibrationError, ValueError) as reason:
            failures.append(str(reason))
            print(f"model: {fin / 1e9:.3f} GHz, no bandwidth: {reason}", flush=True)
            continue
        rows.append(row)
        print(f"model: {fin / 1e9:.3f} GHz, band {row['band']}, ICP {row['icp']}, VCTRL {row['vctrl']:.4f} V, "
              f"VREG {row['vreg']:.4f} V, bandwidth {row['bandwidth_hz'] / 1e6:.1f} MHz, "
              f"D - T {row['static_s'] * 1e12:+.2f} ps", flush=True)
    if failures:
        return None, failures
    bandwidths = [row["bandwidth_hz"] / 1e6 for row in rows]
    return {"bw_min_mhz": min(bandwidths), "bw_max_mhz": max(bandwidths)}, []


def start_cases(vdd, case_type):
    """Search starts over frequency, start VCTRL and PDEN phase, every band forced and every band as the first
    band of the search at every frequency, and rate changes."""
    cases = []
    frequencies = sweep(FIN_LOW, FIN_HIGH, FREQUENCIES)
    for fin in frequencies:
        for share in PDEN_SHARES:
            cases.append(case_type(fin_hz=fin, vctrl=0.0, pden_delay_s=share / fin,
                                   name=f"{fin / 1e9:.1f}G_0.00V_pden{share:.2f}T"))
        for vctrl in (vdd / 2, vdd):
            cases.append(case_type(fin_hz=fin, vctrl=vctrl, name=f"{fin / 1e9:.1f}G_{vctrl:.2f}V_pden0.00T"))
    for index, fin in enumerate(frequencies):
        for band in range(4):
            share = PDEN_SHARES[(index + band) % len(PDEN_SHARES)]
            cases.append(case_type(fin_hz=fin, vctrl=0.0, pden_delay_s=share / fin, forced_band=band,
                                   name=f"{fin / 1e9:.1f}G_band{band}_pden{share:.2f}T"))
        for band in range(1, 4):
            share = PDEN_SHARES[(index + band + 2) % len(PDEN_SHARES)]
            cases.append(case_type(fin_hz=fin, vctrl=0.0, pden_delay_s=share / fin, start_band=band,
                                   name=f"{fin / 1e9:.1f}G_start{band}_pden{share:.2f}T"))
    for index, (first, second) in enumerate(RATE_CHANGES):
        share = PDEN_SHARES[index % len(PDEN_SHARES)]
        cases.append(case_type(fin_hz=first, vctrl=0.0, pden_delay_s=share / first,
                               rate_change=(RATE_CHANGE_AT, second),
                               name=f"{first / 1e9:.1f}G_to_{second / 1e9:.1f}G_pden{share:.2f}T"))
    return cases


def distinct_cases(results):
    """Groups of case names with the same model trajectory, in the order of their first case."""
    groups = {}
    for result in results:
        signature = getattr(result, "signature", None)
        if not isinstance(signature, str) or not SIGNATURE_RE.fullmatch(signature):
            raise ValueError(f"start case {getattr(result, 'name', '?')} has no trajectory signature: {signature!r}")
        groups.setdefault(signature, []).append(result.name)
    return list(groups.values())


def start_figures(cases, results):
    """Distinct start cases, worst lock time and harmonic locks, and notes on the cases that explain them.

    A search start, from band 0 or from START_BAND, and every rate change must lock. A forced band must lock or
    end in CAL_FAIL, since the band override keeps the line in a band that may not reach the period or may start
    longer than it.
    """
    by_name = {result.name: result for result in results}
    if len(by_name) != len(results) or sorted(by_name) != sorted(case.name for case in cases):
        raise ValueError("the start case results do not match the cases")
    groups = distinct_cases(results)
    figures = {"start_cases": len(groups), "harmonic_locks": sum(result.harmonic for result in results)}
    notes = [f"{len(results)} start cases ran, {len(groups)} of them distinct"]

    # Cases that ran the same way as an earlier one
    for group in groups:
        if len(group) > 1:
            notes.append(f"same trajectory: {', '.join(group)}")

    # Search starts and rate changes lock, forced bands lock or fail calibration
    searched = [by_name[case.name] for case in cases if case.forced_band is None]
    forced = [by_name[case.name] for case in cases if case.forced_band is not None]
    unlocked = [result.name for result in searched if result.lock_time_s is None or not result.locked]
    hanging = [result.name for result in forced if not (result.cal_fail or result.locked)]
    if unlocked:
        notes.append(f"{len(unlocked)} search starts did not end locked, so no lock time: {', '.join(unlocked)}")
    if hanging:
        notes.append(f"{len(hanging)} forced bands ended neither locked nor in CAL_FAIL: {', '.join(hanging)}")
    if forced:
        notes.append(f"forced bands: {sum(result.lock_time_s is not None for result in forced)} of {len(forced)} "
                     f"locked, {sum(result.cal_fail for result in forced)} ended in CAL_FAIL")
    timed = [result for result in results if result.lock_time_s is not None]
    if not unlocked and not hanging and timed:
        worst = max(timed, key=lambda result: result.lock_time_s)
        figures["lock_time_us"] = worst.lock_time_s * 1e6
        notes.append(f"longest lock from reset {worst.lock_time_s * 1e6:.3f} us in {worst.name}")

    # Lock times of the search starts that differ only in the PDEN phase
    spreads = []
    for fin in sorted({case.fin_hz for case in cases}):
        times = [by_name[case.name].lock_time_s for case in cases
                 if case.fin_hz == fin and case.forced_band is None and not case.start_band and not case.rate_change]
        if times and None not in times:
            spreads.append(max(times) - min(times))
    if spreads:
        notes.append(f"search starts at one frequency lock within {max(spreads) * 1e9:.1f} ns of each other")

    # LOCK after a rate change, which may have stayed high throughout
    changed = [by_name[case.name] for case in cases if case.rate_change]
    missed = [result.name for result in changed if result.relock_time_s is None]
    if missed:
        notes.append(f"{len(missed)} rate changes never locked again: {', '.join(missed)}")
        figures.pop("lock_time_us", None)
    elif changed:
        worst = max(result.relock_time_s for result in changed)
        notes.append(f"LOCK high again at most {worst * 1e9:.1f} ns after a rate change")
    return figures, notes


def main():
    env = environment()
    started = time.process_time()
    figures = {}

    # Fit the model from the block decks at this corner
    print(f"model: fitting the block decks at {env['corner']}", flush=True)
    from model.fit import fit_corner
    params = fit_corner(env["header"], env["netlist"], env["folder"], env["corner"], env["vdd"], FIT_MINUTES)
    (env["folder"] / "params.json").write_text(params.to_json())
    for note in params.notes:
        print(f"model: fit: {note}", flush=True)

    # Bandwidth over the input range in the accepted band
    control = control_table()
    found, _ = bandwidth_figures(params, control)
    if found:
        figures.update(found)
    budget = delta_sr_budget(params, control)
    print(f"model: delta_SR from the band curves {budget['delta_sr_v'] * 1e3:.1f} mV (band step from VDD "
          f"{budget['band_step_v'] * 1e3:.1f} mV, comparator offset {budget['offset_v'] * 1e3:.0f} mV, "
          f"ripple {budget['ripple_v'] * 1e3:.2f} mV), in use {budget['delta_sr_in_use_v'] * 1e3:.1f} mV", flush=True)
    span = delta_sr_range(params, sweep(FIN_LOW, FIN_HIGH, SEARCH_FREQUENCIES))
    print(f"model: delta_SR over the input range {span['least_v'] * 1e3:.1f} to {span['greatest_v'] * 1e3:.1f} mV "
          f"({span['least_v'] / env['vdd']:.3f} to {span['greatest_v'] / env['vdd']:.3f} VDD) with "
          f"{span['margin_v'] * 1e3:.1f} mV of offset and ripple", flush=True)

    # Start cases through pt_ctrl under cocotb
    from simulate import StartCase, run_start_cases
    cases = start_cases(env["vdd"], StartCase)
    print(f"model: {len(cases)} start cases through pt_ctrl", flush=True)
    results = run_start_cases(params, cases, env["folder"])
    for result in results:
        lock = "never" if result.lock_time_s is None else f"{result.lock_time_s * 1e6:.3f} us"
        print(f"model: case {result.name}: lock {lock}, band {result.band}, locked {int(result.locked)}, "
              f"harmonic {int(result.harmonic)}, CAL_FAIL {int(result.cal_fail)}, "
              f"D {result.delay_s * 1e12:.1f} ps, {result.cycles} cycles, PDEN rose {result.pden_rises} times, "
              f"trajectory {result.signature[:12]}", flush=True)
    found, notes = start_figures(cases, results)
    figures.update(found)
    for note in notes:
        print(f"model: {note}", flush=True)

    # Print the figures
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
