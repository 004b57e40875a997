"""Logic cases and start cases of pt_ctrl around the model"""

import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import (BAND_OVR, CONTROL, ICP_OVR, LANE, LOCK_CHECKS, LOL_CHECKS, MON_BELOW, MON_CODE, MON_COUNT,
                     MON_CTRL, MON_FIRST, MON_ONES, SEARCH, START_BAND, STATUS, SYNC_STAGES, Bench, band_start,
                     decision_cycle, dwells, lane_vectors, sweep_result)
from model.loop import BandLine, follower_shift, monitor_level
from model.params import Params
from model.search import CalibrationError, accepted_band, lock_point, running_floor

LOCK_LIMIT = 3000
HOLD = 64
T_PRE = CONTROL["preset_cycles_power_up"]
FAIL_WITHIN = CONTROL["alive_window"] + CONTROL["lol_checks"] + 4


def band_locks(params, band, fin_hz):
    point, _ = lock_point(params, band, fin_hz)
    return point is not None and point[1] >= params.vref_lo_v


def line(params, band, fin_hz=None):
    fin_hz = fin_hz or params.tuning_clock_hz
    return BandLine(params.bands[band], params.tuning_clock_hz, params.vdd, follower_shift(params, fin_hz))


def open_delay(params, band, vreg):
    """Line delay at a VREG, ignoring where the line would stop."""
    return line(params, band).delay_at(vreg, 1.0)


async def lock_and_hold(bench, failures, label, limit=LOCK_LIMIT):
    """Run to LOCK, then check the lock point and that LOCK holds."""
    done = await bench.run_until(lambda: bench.locked() or bench.failed(), limit)
    if not done or not bench.locked():
        failures.append(f"{label}: no LOCK within {limit} cycles (CAL_FAIL {bench.outputs['cal_fail']})")
        return False
    if not bench.at_period():
        failures.append(f"{label}: LOCK with the line delay at {bench.loop.delay / bench.period_s:.3f} T")
    for _ in range(HOLD):
        await bench.cycle()
        if not bench.locked():
            failures.append(f"{label}: LOCK fell {bench.cycles} cycles after reset")
            return False
    if not bench.at_period():
        failures.append(f"{label}: line delay {bench.loop.delay / bench.period_s:.3f} T after {HOLD} locked cycles")
    return True


def expect_band(bench, failures, label):
    try:
        band = accepted_band(bench.params, bench.loop.fin_hz)[0]
    except CalibrationError as error:
        failures.append(f"{label}: the model finds no band ({error})")
        return
    if bench.outputs["band"] != band:
        failures.append(f"{label}: locked in band {bench.outputs['band']}, the model's search accepts band {band}")


def expect_clean(bench, failures, label):
    if bench.harmonic:
        failures.append(f"{label}: LOCK was high with the line at a harmonic")
    if bench.outputs["cal_fail"]:
        failures.append(f"{label}: CAL_FAIL set")


async def expect_parked(bench, failures, label, limit=LOCK_LIMIT):
    """Run to CAL_FAIL and check that the logic parks without ever locking."""
    if not await bench.run_until(bench.failed, limit):
        failures.append(f"{label}: no CAL_FAIL within {limit} cycles")
    await bench.run(50)
    if bench.lock_cycle is not None:
        failures.append(f"{label}: LOCK in cycle {bench.lock_cycle}")
    out = bench.outputs
    if (out["cal_fail"], out["band"], out["preset"], out["pden"]) != (1, 0, 0, 0):
        failures.append(f"{label}: CAL_FAIL {out['cal_fail']}, BAND {out['band']}, PRESET {out['preset']}, "
                        f"PDEN {out['pden']}, expected parked at 1, 0, 0, 0")


# Lock from reset

async def lock_at(bench, failures, fin_hz):
    await bench.reset(fin_hz)
    preset_cycles = 0
    while bench.outputs["preset"] and preset_cycles < 4 * T_PRE:
        await bench.cycle()
        preset_cycles += 1
    if not T_PRE <= preset_cycles <= T_PRE + 4:
        failures.append(f"PRESET held {preset_cycles} cycles from reset, expected {T_PRE} to {T_PRE + 4}")
    if await lock_and_hold(bench, failures, "lock"):
        expect_band(bench, failures, "lock")
    expect_clean(bench, failures, "lock")
    if bench.lol_seen:
        failures.append("LOL set on the way to lock")


async def lock_2g4(bench, failures):
    await lock_at(bench, failures, 2.4e9)


async def lock_3g2(bench, failures):
    await lock_at(bench, failures, 3.2e9)


# Starts that lock at a harmonic first

def harmonic_start_band(params):
    """Lowest band above 0 and an input whose preset delay lies between T + blind time and 2T.

    A delay within the blind time of T slips a cycle in the PFD and locks at T at once, so it is no
    harmonic start. Inputs in the range come first. Where no band has such a preset inside the range
    (as at tt, whose slowest preset is shorter than the 3.2 GHz period), an input above the range is
    taken, because the logic must recover from a harmonic start whatever the input.
    """
    margin = 10e-12
    inputs = [2.4e9 + 0.2e9 * k for k in range(5)] + [3.4e9 + 0.2e9 * k for k in range(9)]
    for fin_hz in inputs:
        period = 1 / fin_hz
        for band in (1, 2, 3):
            delay = open_delay(params, band, line(params, band, fin_hz).vreg_at(params.preset_vctrl_v))
            if period + params.blind_s + margin < delay < 2 * period - margin:
                return fin_hz, band
    return None, None


async def harmonic_start(bench, failures):
    fin_hz, band = harmonic_start_band(bench.params)
    if band is None:
        failures.append("no band above 0 has a preset delay between T + blind time and 2T from 2.4 to 5.0 GHz")
        return
    await bench.reset(fin_hz, band=band)

    # Registers take writes from the third cycle after reset
    await bench.run(2)
    await bench.write(START_BAND, band)
    if await lock_and_hold(bench, failures, f"start in band {band} at {fin_hz / 1e9:.1f} GHz"):
        expect_band(bench, failures, "recovered lock")
    expect_clean(bench, failures, "recovered lock")
    if not bench.lol_seen:
        failures.append(f"no LOL after the start in band {band}, so the harmonic was not recovered by the logic")

    # LOL is sticky until read
    if not await bench.read_register(STATUS) & 0x02:
        failures.append("STATUS shows no LOL after a restart")
    if await bench.read_register(STATUS) & 0x02:
        failures.append("LOL still set after STATUS was read")


async def restart_band(bench, failures):
    params = bench.params
    fin_hz = next((fin for fin in (2.4e9, 3.2e9) if band_locks(params, 3, fin)), None)
    if fin_hz is None:
        failures.append("band 3 has no lock point above VREG_LO at 2.4 or 3.2 GHz")
        return

    # Lock in band 3 from a forced start
    await bench.reset(fin_hz, band=3)
    await bench.run(2)
    await bench.write(START_BAND, 3)
    if not await lock_and_hold(bench, failures, f"start in band 3 at {fin_hz / 1e9:.1f} GHz"):
        return
    if bench.outputs["band"] != 3:
        failures.append(f"locked in band {bench.outputs['band']} after a start in band 3")
        return

    # Stop P0 until LOL, then check that the search restarts in band 0
    bench.loop.clock_on = False
    await bench.run_until(lambda: bench.outputs["lol"], FAIL_WITHIN)
    bench.loop.clock_on = True
    bands = set()
    for _ in range(CONTROL["preset_cycles_band_step"] + 2):
        await bench.cycle()
        bands.add(bench.outputs["band"])
    if not bench.outputs["lol"]:
        failures.append("no LOL after P0 stopped in band 3")
    elif 0 not in bands:
        failures.append(f"the search restarted in band {sorted(bands)} after LOL, not in band 0")
    if await lock_and_hold(bench, failures, "after the restart"):
        expect_band(bench, failures, "after the restart")
    expect_clean(bench, failures, "after the restart")


# Lines that stop

async def dead_tail(bench, failures):
    await bench.reset(2.4e9)
    if not await lock_and_hold(bench, failures, "first lock"):
        return

    # Drop VCTRL below the point where the last taps stop
    loop = bench.loop
    band_line = loop.line(bench.outputs["band"])
    floor = running_floor(band_line, bench.period_s, loop.vctrl)
    loop.vctrl = max((floor or loop.vctrl) - 0.02, 0.0)
    loop.vreg = band_line.vreg_at(loop.vctrl)
    loop.delay = band_line.delay_at(loop.vreg, bench.period_s)
    if loop.running:
        failures.append(f"the line still runs at VCTRL {loop.vctrl:.3f} V, so the case tests nothing")
        return
    await bench.cycle()
    bench.harmonic = False
    if await lock_and_hold(bench, failures, "after the dead tail"):
        expect_band(bench, failures, "after the dead tail")
    expect_clean(bench, failures, "after the dead tail")


async def dead_line(bench, failures):
    await bench.reset(2.4e9)
    if not await lock_and_hold(bench, failures, "first lock"):
        return

    # Stop P0 with CLKDIV running, so that HL and ALIVE go stale
    bench.loop.clock_on = False
    if not await bench.run_until(lambda: not bench.locked(), FAIL_WITHIN):
        failures.append(f"LOCK still high {FAIL_WITHIN} cycles after the line stopped")
    if not bench.outputs["lol"]:
        failures.append("no LOL after the line stopped")
    bench.loop.clock_on = True
    await lock_and_hold(bench, failures, "after the line ran again")
    expect_clean(bench, failures, "after the line ran again")


# Input outage

async def outage(bench, failures):
    await bench.reset(3.2e9)
    if not await lock_and_hold(bench, failures, "first lock"):
        return

    # Stop the clock and raise CKLOSS
    dut = bench.dut
    bench.loop.clock_on = False
    dut.ckloss.value = 1
    await Timer(10, unit="ps")
    out = bench.sample()
    if (out["lock"], out["preset"], out["pden"], out["band"]) != (0, 1, 0, 0):
        failures.append(f"CKLOSS gives LOCK {out['lock']}, PRESET {out['preset']}, PDEN {out['pden']}, "
                        f"BAND {out['band']}, expected 0, 1, 0, 0")
    for _ in range(30):
        await bench.cycle(clocked=False)

    # Bring the clock back, and CKLOSS falls two cycles later
    bench.loop.clock_on = True
    await bench.run(2)
    dut.ckloss.value = 0
    start = bench.cycles
    preset_cycles = 0
    while bench.outputs["preset"] and preset_cycles < 4 * T_PRE:
        await bench.cycle()
        preset_cycles += 1
    if preset_cycles < T_PRE:
        failures.append(f"PRESET held {preset_cycles} cycles after CKLOSS, expected {T_PRE} or more")
    if await lock_and_hold(bench, failures, "after the outage"):
        expect_band(bench, failures, "after the outage")
    expect_clean(bench, failures, "after the outage")
    bench.dut._log.info(f"outage: relocked {bench.cycles - start} cycles after CKLOSS fell")


# Inputs outside the range

async def below_range(bench, failures):
    longest = max(math.exp(line(bench.params, 3).run_log_delay[0]), 0.0)
    fin_hz = 0.75 / longest
    try:
        accepted_band(bench.params, fin_hz)
        failures.append(f"the model accepts a band at {fin_hz / 1e9:.2f} GHz, so the case tests nothing")
    except CalibrationError:
        pass
    await bench.reset(fin_hz)
    await expect_parked(bench, failures, f"input at {fin_hz / 1e9:.2f} GHz")


async def above_range(bench, failures):
    params = bench.params
    shortest = open_delay(params, 0, line(params, 0).vreg_at(params.preset_vctrl_v))
    fin_hz = 1.25 / shortest
    await bench.reset(fin_hz)
    await expect_parked(bench, failures, f"input at {fin_hz / 1e9:.2f} GHz")


# Search flag at its threshold

async def railsr_flicker(bench, failures):
    params = bench.params

    # Put the lock point of the lowest band that runs there on the threshold
    for band in range(3):
        delay = open_delay(params, band, line(params, band).vreg_at(params.vref_sr_v))
        if math.isfinite(delay):
            break
    else:
        failures.append("no band below 3 runs at the search threshold")
        return
    fin_hz = 1 / delay
    await bench.reset(fin_hz)
    noise = random.Random(7)
    bench.sources["railsr"] = lambda value: noise.getrandbits(1)
    if not await lock_and_hold(bench, failures, f"input at {fin_hz / 1e9:.2f} GHz"):
        return
    if bench.outputs["band"] not in (band, band + 1):
        failures.append(f"locked in band {bench.outputs['band']}, expected {band} or {band + 1}")
    for _ in range(300):
        await bench.cycle()
        if not bench.locked():
            failures.append(f"LOCK fell in cycle {bench.cycles} with RAILSR flickering")
            break
    expect_clean(bench, failures, "flickering RAILSR")
    if bench.lol_seen:
        failures.append("LOL set with RAILSR flickering")


# Registers

RESET_VALUES = {
    BAND_OVR: 0, ICP_OVR: 0, SEARCH: CONTROL["search_cycles"], LOCK_CHECKS: CONTROL["lock_checks"],
    LOL_CHECKS: CONTROL["lol_checks"], START_BAND: 0, LANE: 0, MON_CTRL: 0, MON_FIRST: 0, MON_COUNT: 128,
    MON_CODE: 0, MON_ONES: 0, MON_BELOW: 0,
}
MASKS = {BAND_OVR: 0x83, ICP_OVR: 0x83, SEARCH: 0xFF, LOCK_CHECKS: 0xFF, LOL_CHECKS: 0xFF, START_BAND: 0x03,
         LANE: 0x7F, MON_FIRST: 0x7F, MON_COUNT: 0xFF}


async def registers(bench, failures):
    await bench.reset(2.4e9)

    # Read the reset values
    for address, expected in RESET_VALUES.items():
        value = await bench.read_register(address)
        if value != expected:
            failures.append(f"register {address:#x} reads {value:#04x} after reset, expected {expected:#04x}")

    # Write and read back every field
    for address, mask in MASKS.items():
        for pattern in (0xA5, 0x5A):
            await bench.write(address, pattern)
            value = await bench.read_register(address)
            if value != pattern & mask:
                failures.append(f"register {address:#x} reads {value:#04x} after writing {pattern:#04x}")
        await bench.write(address, RESET_VALUES[address])

    # Override the band and the pump current
    await bench.write(BAND_OVR, 0x82)
    await bench.cycle()
    icp_by_band = CONTROL["icp_by_band"]
    if (bench.outputs["band"], bench.outputs["icp"]) != (2, icp_by_band[2]):
        failures.append(f"band override gives BAND {bench.outputs['band']}, ICP {bench.outputs['icp']}")
    status = await bench.read_register(STATUS)
    if status >> 3 & 3 != 2:
        failures.append(f"STATUS shows band {status >> 3 & 3} under a band override of 2")
    await bench.write(ICP_OVR, 0x81)
    await bench.cycle()
    if bench.outputs["icp"] != 1:
        failures.append(f"ICP override of 1 gives ICP {bench.outputs['icp']}")
    await bench.write(BAND_OVR, 0)
    await bench.write(ICP_OVR, 0)
    await bench.cycle()
    if bench.outputs["icp"] != icp_by_band[bench.outputs["band"]]:
        failures.append(f"ICP {bench.outputs['icp']} in band {bench.outputs['band']} after the overrides")

    # Step the lane code through every value
    wrong = []
    for code in range(128):
        await bench.write(LANE, code)
        await bench.cycle()
        out = bench.outputs
        if (out["even"], out["odd"], out["weight"]) != lane_vectors(code):
            wrong.append(code)
    if wrong:
        failures.append(f"lane outputs differ from the lane code table at codes {wrong[:8]}")


# Monitor sweep

def model_crossing(bench, first, count):
    """First code of a sweep at which the model's monitor sampler reads high after low."""
    p, loop = bench.params, bench.loop
    levels = [monitor_level(loop.delay, bench.period_s, p.ck_to_p0_s, p.interp_delay_s, (first + step) % 128)
              for step in range(count)]
    for step in range(1, count):
        if not levels[step - 1] and levels[step]:
            return (first + step) % 128
    return None


async def sweep(bench, first, count, failures):
    await bench.write(MON_FIRST, first)
    await bench.write(MON_COUNT, count)
    await bench.write(MON_CTRL, 1)
    codes = set()
    limit = count * (CONTROL["monitor_settle_cycles"] + SYNC_STAGES + CONTROL["monitor_samples"] + 2) + 50
    status = 0
    for _ in range(limit):
        status = await bench.read_register(MON_CTRL)
        codes.add(bench.code)
        if status & 0x02:
            break
    swept = {(first + step) % 128 for step in range(count)}
    if not status & 0x02:
        failures.append(f"sweep from {first} over {count} codes not done within {limit} cycles")
    if not codes <= swept | {0}:
        failures.append(f"lane codes {sorted(codes - swept)[:8]} used outside the sweep")
    if not bench.locked():
        failures.append("LOCK fell during the sweep")
    return bool(status & 0x04), await bench.read_register(MON_CODE)


async def monitor(bench, failures):
    await bench.reset(3.2e9)
    if not await lock_and_hold(bench, failures, "lock"):
        return
    crossing = model_crossing(bench, 0, 129)
    if crossing is None:
        failures.append("the model's monitor shows no crossing")
        return

    # Sweep across the crossing
    first = (crossing - 20) % 128
    found, code = await sweep(bench, first, 40, failures)
    after = model_crossing(bench, first, 40)
    if not found:
        failures.append(f"sweep from {first} found no crossing, the model puts it at {crossing}")
    elif min((code - crossing) % 128, (crossing - code) % 128) > 1 and code != after:
        failures.append(f"sweep reports code {code}, the model puts the crossing at {crossing}")
    bench.dut._log.info(f"monitor: crossing at code {code}, model {crossing}")

    # A sweep away from the crossing finds none
    first = (crossing + 40) % 128
    if model_crossing(bench, first, 8) is None:
        found, code = await sweep(bench, first, 8, failures)
        if found:
            failures.append(f"sweep from {first} over 8 codes reports a crossing at {code}")
    await bench.cycle()
    if bench.code != 0:
        failures.append(f"lane code {bench.code} after the sweeps, expected the register's 0")


# Rate change while locked

async def rate_change(bench, failures):
    await bench.reset(2.4e9)
    if not await lock_and_hold(bench, failures, "lock at 2.4 GHz"):
        return
    bench.loop.fin_hz = 3.2e9
    bench.harmonic = False
    done = await bench.run_until(lambda: bench.failed() or (bench.locked() and bench.at_period()), LOCK_LIMIT)
    if not done or bench.failed():
        failures.append("no lock at one period after the rate change to 3.2 GHz")
        return
    await lock_and_hold(bench, failures, "after the rate change")
    expect_clean(bench, failures, "after the rate change")


# Rail flags after lock

RAIL_COUNT = CONTROL["lol_checks"]
RAIL_FLAGS = ("railhi", "raillo")


async def lock_in_band(bench, failures, band, label):
    """Lock from reset in the band, through START_BAND where the search would not end there."""
    fin_hz, start_band = band_start(bench.params, band)
    if fin_hz is None:
        failures.append(f"{label}: no input from 2.4 to 6.0 GHz ends the search in band {band}")
        return False
    await bench.reset(fin_hz, band=start_band)
    if start_band:
        await bench.run(2)
        await bench.write(START_BAND, start_band)
    if not await lock_and_hold(bench, failures, label):
        return False
    if bench.outputs["band"] != band:
        failures.append(f"{label}: locked in band {bench.outputs['band']}, expected band {band}")
        return False
    if bench.lol_seen:
        failures.append(f"{label}: LOL set on the way to lock")
        return False
    return True


def raise_flags(bench, flag_at):
    """Raise RAILHI or RAILLO in each cycle as flag_at(cycle) names it, on top of the model's own flags."""
    for name in RAIL_FLAGS:
        bench.sources[name] = lambda value, name=name: value | (flag_at(len(bench.driven) + 1) == name)


def lower_flags(bench):
    for name in RAIL_FLAGS:
        bench.sources.pop(name, None)


async def pulse_flags(bench, failures, label, names, seed, cycles=160):
    """Raise the flags after lock in bursts of 1 to RAIL_COUNT - 1 checks, which must leave the lock alone."""
    if RAIL_COUNT < 2:
        failures.append(f"{label}: lol_checks is {RAIL_COUNT}, so no burst is shorter than the count")
        return False
    noise = random.Random(seed)
    first = bench.cycles + 1
    bursts = {}
    widths = set()
    cycle = first
    while cycle < first + cycles:
        name = noise.choice(names)
        width = noise.randint(1, RAIL_COUNT - 1)
        bursts.update({cycle + step: name for step in range(width)})
        widths.add((name, width))
        cycle += width + noise.randint(1, 6)
    missing = [name for name in names if (name, RAIL_COUNT - 1) not in widths]
    if missing:
        failures.append(f"{label}: the draws hold no burst of {RAIL_COUNT - 1} checks with {' or '.join(missing)}")
    raise_flags(bench, bursts.get)

    # Watch every output that a decision would move, until the last burst has passed the synchroniser
    band = bench.outputs["band"]
    for _ in range(cycle - first + SYNC_STAGES + 2):
        await bench.cycle()
        out = bench.outputs
        if (out["lock"], out["lol"], out["cal_fail"], out["preset"], out["band"]) != (1, 0, 0, 0, band):
            failures.append(f"{label}: LOCK {out['lock']}, LOL {out['lol']}, CAL_FAIL {out['cal_fail']}, PRESET "
                            f"{out['preset']}, BAND {out['band']} in cycle {bench.cycles} with {' or '.join(names)} "
                            f"in bursts under {RAIL_COUNT} checks, expected 1, 0, 0, 0, {band}")
            lower_flags(bench)
            return False
    lower_flags(bench)
    bench.dut._log.info(f"{label}: LOCK held through {len(bursts)} checks with {' or '.join(names)} in bursts of "
                        f"up to {RAIL_COUNT - 1}")
    return True


async def expect_rail_decision(bench, failures, label, first, names, outcome):
    """Run until the flags raised from cycle first end in CAL_FAIL or a restart, and judge which and when.

    outcome is "fail" (CAL_FAIL with no LOL) or "restart" (LOL, PRESET and band 0 without CAL_FAIL). The case
    has raised its flags from cycle first on, and LOCK must hold until the decision.
    """
    limit = 300
    seen = None
    for _ in range(limit):
        await bench.cycle()
        out = bench.outputs
        if out["cal_fail"] or out["lol"] or out["preset"] or not out["lock"]:
            seen = bench.cycles
            break
    expected = decision_cycle(bench.driven, names, first, RAIL_COUNT)
    out = bench.outputs
    state = (out["lock"], out["lol"], out["cal_fail"], out["preset"], out["band"])
    wanted = (0, 0, 1, 0, 0) if outcome == "fail" else (0, 1, 0, 1, 0)
    flags = " or ".join(names)
    if seen is None:
        failures.append(f"{label}: LOCK held for {limit} cycles, though {flags} was raised for {RAIL_COUNT} checks "
                        f"in a row by cycle {expected}" if expected else
                        f"{label}: {flags} never raised for {RAIL_COUNT} checks in a row in {limit} cycles")
        return False
    if seen != expected or state != wanted:
        when = (f"in cycle {expected}, after {RAIL_COUNT} checks in a row with {flags}" if expected else
                f"only after {RAIL_COUNT} checks in a row with {flags}, which had not come")
        failures.append(f"{label}: LOCK, LOL, CAL_FAIL, PRESET, BAND {state} in cycle {seen}, expected {wanted} {when}")
        return False
    bench.dut._log.info(f"{label}: {'CAL_FAIL' if outcome == 'fail' else 'restart'} in cycle {seen}, "
                        f"{seen - first} cycles after the first flagged check")
    return True


# Flags at their thresholds

async def expect_failed_status(bench, failures, label):
    status = await bench.read_register(STATUS)
    if (status >> 5 & 3, status >> 2 & 1, status & 1) != (3, 1, 0):
        failures.append(f"{label}: STATUS reads {status:#04x}, expected state 3 with CAL_FAIL set and LOCK clear")


async def raillo_flicker(bench, failures):
    noise = random.Random(13)

    # Flicker RAILLO from reset, so that every check in the accepted band may fail
    await bench.reset(2.4e9)
    bench.sources["raillo"] = lambda value: noise.getrandbits(1)
    await expect_parked(bench, failures, "RAILLO flickering at 2.4 GHz")
    if not bench.lol_seen:
        failures.append("CAL_FAIL with RAILLO flickering at 2.4 GHz came without a loss of lock")
    await expect_failed_status(bench, failures, "RAILLO flickering at 2.4 GHz")

    # Lock in band 3, then flicker RAILLO, which may only park the logic after lol_checks flagged checks in a row
    if not await lock_in_band(bench, failures, 3, "lock in band 3"):
        return
    label = f"RAILLO flickering in band 3 at {bench.loop.fin_hz / 1e9:.1f} GHz"
    noise = random.Random(17)
    draws = [noise.getrandbits(1) for _ in range(300)]
    first = bench.cycles + 1
    raise_flags(bench, lambda cycle: "raillo" if draws[(cycle - first) % len(draws)] else None)
    if await expect_rail_decision(bench, failures, label, first, ("raillo",), "fail"):
        await expect_parked_after(bench, failures, label)


# Rail flags pulsed and held after lock

async def raillo_band3(bench, failures):
    if not await lock_in_band(bench, failures, 3, "lock in band 3"):
        return
    if not await pulse_flags(bench, failures, "band 3", ("raillo", "railhi"), seed=21):
        return

    # Hold RAILLO, which must park the logic on the count with no loss of lock
    first = bench.cycles + 1
    raise_flags(bench, lambda cycle: "raillo")
    if await expect_rail_decision(bench, failures, "RAILLO held in band 3", first, ("raillo",), "fail"):
        await expect_parked_after(bench, failures, "RAILLO held in band 3")


async def railhi_band0(bench, failures):
    if not await lock_in_band(bench, failures, 0, "lock in band 0"):
        return
    if not await pulse_flags(bench, failures, "band 0", ("railhi",), seed=22):
        return

    # Hold RAILHI, which must park the logic on the count with no loss of lock
    first = bench.cycles + 1
    raise_flags(bench, lambda cycle: "railhi")
    if await expect_rail_decision(bench, failures, "RAILHI held in band 0", first, ("railhi",), "fail"):
        await expect_parked_after(bench, failures, "RAILHI held in band 0")


async def expect_parked_after(bench, failures, label):
    """After CAL_FAIL from a locked state, check that the logic stays parked with LOL clear."""
    await bench.run(20)
    lower_flags(bench)
    out = bench.outputs
    if (out["cal_fail"], out["band"], out["preset"], out["pden"], out["lock"], out["lol"]) != (1, 0, 0, 0, 0, 0):
        failures.append(f"{label}: CAL_FAIL {out['cal_fail']}, BAND {out['band']}, PRESET {out['preset']}, "
                        f"PDEN {out['pden']}, LOCK {out['lock']}, LOL {out['lol']} 20 cycles after CAL_FAIL, "
                        "expected parked at 1, 0, 0, 0, 0, 0")
    await expect_failed_status(bench, failures, label)


# Runs of RAILHI in bands 1 to 3, each flag in order, that must restart the search
RESTART_RUNS = [
    (1, ["railhi"]),
    (2, ["railhi"]),
    (3, ["raillo"] * (RAIL_COUNT - 1) + ["railhi"]),
    (3, ["railhi"] + ["raillo"] * (RAIL_COUNT - 1)),
]


async def railhi_restart(bench, failures):
    for number, (band, run) in enumerate(RESTART_RUNS):
        label = f"band {band}, run {' '.join(run)}"
        if not await lock_in_band(bench, failures, band, f"lock in band {band}"):
            return
        if not await pulse_flags(bench, failures, f"band {band}", ("railhi",), seed=23 + number):
            return

        # Hold the run's last flag after its first ones, and expect a loss of lock on the count
        first = bench.cycles + 1
        raise_flags(bench, lambda cycle: run[min(cycle - first, len(run) - 1)])
        restarted = await expect_rail_decision(bench, failures, label, first, RAIL_FLAGS, "restart")
        lower_flags(bench)
        if not restarted:
            return

        # The search restarts from band 0 and locks again at one period
        bench.harmonic = False
        if await lock_and_hold(bench, failures, f"{label}, after the restart"):
            expect_band(bench, failures, f"{label}, after the restart")
        expect_clean(bench, failures, f"{label}, after the restart")


async def hl_flicker(bench, failures):
    await bench.reset(2.4e9)
    if not await lock_and_hold(bench, failures, "lock"):
        return

    # Flip HL[1] (P4) in bursts shorter than a loss of lock
    noise = random.Random(11)
    checks = CONTROL["lol_checks"]
    pattern = []
    while len(pattern) < 300:
        pattern += [1] * noise.randint(1, checks - 1) + [0] * noise.randint(1, 6)
    flips = iter(pattern)
    bench.sources["hl"] = lambda value: value ^ next(flips, 0) << 1
    for _ in range(len(pattern)):
        await bench.cycle()
        if not bench.locked():
            failures.append(f"LOCK fell in cycle {bench.cycles} with HL[1] flickering in bursts under {checks}")
            break
    if bench.lol_seen:
        failures.append("LOL set with HL[1] flickering in bursts under lol_checks")

    # A burst of exactly lol_checks bad checks is a loss of lock
    burst = iter([1] * checks)
    bench.sources["hl"] = lambda value: value ^ next(burst, 0) << 1
    within = checks + SYNC_STAGES + 2
    if not await bench.run_until(lambda: not bench.locked(), within):
        failures.append(f"LOCK still high {within} cycles after a burst of {checks} bad HL readings")
    if not bench.outputs["lol"]:
        failures.append(f"no LOL after a burst of {checks} bad HL readings")
    del bench.sources["hl"]
    await lock_and_hold(bench, failures, "after the HL burst")
    expect_clean(bench, failures, "after the HL burst")


# Input outage with LOL unread

async def outage_lol(bench, failures):
    await bench.reset(3.2e9)
    if not await lock_and_hold(bench, failures, "first lock"):
        return

    # Stop P0 until LOL, then lock again without reading STATUS
    bench.loop.clock_on = False
    await bench.run_until(lambda: bench.outputs["lol"], FAIL_WITHIN)
    bench.loop.clock_on = True
    if not bench.outputs["lol"]:
        failures.append("no LOL after P0 stopped")
        return
    if not await lock_and_hold(bench, failures, "after P0 ran again"):
        return

    # Stop the clock and raise CKLOSS
    dut = bench.dut
    bench.loop.clock_on = False
    dut.ckloss.value = 1
    await Timer(10, unit="ps")
    out = bench.sample()
    if (out["lock"], out["lol"]) != (0, 1):
        failures.append(f"CKLOSS gives LOCK {out['lock']}, LOL {out['lol']}, expected 0, 1")
    for _ in range(30):
        await bench.cycle(clocked=False)

    # Bring the clock back and lock again
    bench.loop.clock_on = True
    await bench.run(2)
    dut.ckloss.value = 0
    if not await lock_and_hold(bench, failures, "after the outage"):
        return
    if not bench.outputs["lol"]:
        failures.append("LOL pin low after the outage, though STATUS was never read")

    # Read LOL once, which clears it
    if not await bench.read_register(STATUS) & 0x02:
        failures.append("STATUS shows no LOL after the outage, though it was never read")
    if await bench.read_register(STATUS) & 0x02:
        failures.append("LOL still set after STATUS was read")
    await bench.cycle()
    if bench.outputs["lol"]:
        failures.append("LOL pin still high after STATUS was read")


# Monitor with a noisy sampler

# The edge is a normal distribution in codes. MON keeps the previous code's odds for the whole settling time that
# the sweep allows, so a count that starts a cycle early takes a stale sample.
MON_WIDTH = 1.5
MON_LATENCY = CONTROL["monitor_settle_cycles"] - 1
MON_SWEEPS = 8
MON_SPAN = 12
MON_DWELL = CONTROL["monitor_settle_cycles"] + SYNC_STAGES + CONTROL["monitor_samples"]


class NoisyMonitor:
    """MON high with a Gaussian probability around the crossing code, behind the lane code by MON_LATENCY."""

    def __init__(self, bench, crossing, seed):
        self.bench = bench
        self.edge = crossing - 0.5
        self.random = random.Random(seed)
        self.codes = []

    def probability(self, code):
        distance = (code - self.edge + 64) % 128 - 64
        return 0.5 * math.erfc(-distance / (MON_WIDTH * math.sqrt(2)))

    def __call__(self, value):
        self.codes.append(self.bench.code)
        code = self.codes[max(len(self.codes) - 1 - MON_LATENCY, 0)]
        return self.random.random() < self.probability(code)


# Rules a faulty sweep could follow instead, to show that the draws tell each apart
SAMPLES = CONTROL["monitor_samples"]
START = CONTROL["monitor_settle_cycles"] - 1
WRONG_RULES = {
    "half the samples": dict(samples=SAMPLES // 2, start=START),
    "more than half": dict(samples=SAMPLES, start=START, strict=True),
    "a cycle early": dict(samples=SAMPLES, start=START - 1),
    "a cycle late": dict(samples=SAMPLES, start=START + 1),
}


async def monitor_noise(bench, failures):
    await bench.reset(3.2e9)
    if not await lock_and_hold(bench, failures, "lock"):
        return
    crossing = model_crossing(bench, 0, 129)
    if crossing is None:
        failures.append("the model's monitor shows no crossing")
        return

    # Park the lane away from the sweeps, then draw MON around the model's crossing
    await bench.write(LANE, (crossing + 64) % 128)
    bench.sources["mon"] = NoisyMonitor(bench, crossing, seed=5)
    told = {name: False for name in WRONG_RULES}
    first = (crossing - MON_SPAN // 2) % 128
    await bench.write(MON_FIRST, first)
    await bench.write(MON_COUNT, MON_SPAN)
    limit = MON_SPAN * (MON_DWELL + 2) + 50
    for number in range(MON_SWEEPS):
        label = f"noisy sweep {number}"

        # Sweep and keep the lane code and MON of every cycle from the first swept code on
        await bench.write(MON_CTRL, 1)
        start = len(bench.driven) + 1
        status = 0
        for _ in range(limit):
            status = await bench.read_register(MON_CTRL)
            if status & 0x02:
                break
        if not status & 0x02:
            failures.append(f"{label}: not done within {limit} cycles")
            return
        read = (status >> 2 & 1, await bench.read_register(MON_CODE), await bench.read_register(MON_ONES),
                await bench.read_register(MON_BELOW))

        # Check the pace and the result against the counts of the drawn MON
        groups = dwells(bench.driven[start:], first)
        short = [code for code, levels in groups[:-1] if len(levels) != MON_DWELL]
        if short:
            failures.append(f"{label}: codes {short} held for other than {MON_DWELL} cycles")
        expected = sweep_result(groups, SAMPLES, START)
        if expected is None:
            failures.append(f"{label}: the sweep held its codes too short to count {SAMPLES} samples")
            continue
        if not expected[0] and len(groups) == MON_SPAN:
            failures.append(f"{label}: the drawn MON gives no crossing over the {MON_SPAN} codes")
        found, code, ones, before = read

        # MON_CODE holds an earlier crossing when none is found, so compare it only with one
        if not found:
            read = (found, expected[1], ones, before)
        if read != expected:
            failures.append(f"{label}: FOUND {found}, MON_CODE {code}, MON_ONES {ones}, MON_BELOW {before}; the "
                            f"drawn MON gives {expected[0]}, {expected[1]}, {expected[2]}, {expected[3]}")
        bench.dut._log.info(f"monitor_noise: sweep {number} reports code {code} with {ones} after {before} ones, "
                            f"edge at {crossing - 0.5}")
        for name, rule in WRONG_RULES.items():
            told[name] |= sweep_result(groups, **rule) != expected
    if not bench.locked():
        failures.append("LOCK fell during the noisy sweeps")
    untold = [name for name, seen in told.items() if not seen]
    if untold:
        failures.append(f"the drawn MON cannot tell the sweep from one counting {', '.join(untold)}")


CASES = {
    "lock_2g4": lock_2g4,
    "lock_3g2": lock_3g2,
    "harmonic_start": harmonic_start,
    "restart_band": restart_band,
    "dead_tail": dead_tail,
    "dead_line": dead_line,
    "outage": outage,
    "below_range": below_range,
    "above_range": above_range,
    "railsr_flicker": railsr_flicker,
    "registers": registers,
    "monitor": monitor,
    "rate_change": rate_change,
    "raillo_flicker": raillo_flicker,
    "raillo_band3": raillo_band3,
    "railhi_band0": railhi_band0,
    "railhi_restart": railhi_restart,
    "hl_flicker": hl_flicker,
    "outage_lol": outage_lol,
    "monitor_noise": monitor_noise,
}


def load_setup():
    setup = json.loads(Path(os.environ["PT_INPUT"]).read_text())
    return setup, Params.from_json(setup["params"])


def save(results):
    Path(os.environ["PT_OUTPUT"]).write_text(json.dumps(results, indent=1))


@cocotb.test()
async def logic_cases(dut):
    setup, params = load_setup()
    names = setup.get("cases") or list(CASES)
    results = []
    save({"planned": names, "results": results})
    for name in names:
        bench = Bench(dut, params)
        failures = []
        try:
            await CASES[name](bench, failures)
        except Exception as error:
            failures.append(f"stopped by {type(error).__name__}: {error}")
        if bench.violations:
            failures.append(f"{len(bench.violations)} rule violations, first: {bench.violations[0]}")
        results.append({"name": name, "failures": failures, "cycles": bench.cycles})
        save({"planned": names, "results": results})
        dut._log.info(f"case {name}: {'pass' if not failures else 'FAIL'} in {bench.cycles} cycles")
        for failure in failures:
            dut._log.info(f"case {name}: {failure}")
    assert not any(result["failures"] for result in results), "some cases failed"


# Start cases for the model bench

async def start_case(bench, case, max_cycles, hold_cycles):
    from model.figures import case_signature

    rows, rises = [], 0

    def record():
        nonlocal rises
        out, loop = bench.outputs, bench.loop
        rises += bool(out["pden"]) and not (rows and rows[-1][4])
        rows.append((loop.fin_hz, out["band"], out["icp"], out["preset"], out["pden"], out["lock"], out["cal_fail"],
                     loop.vctrl, loop.vreg, loop.delay))

    await bench.reset(case["fin_hz"], vctrl=case["vctrl"])
    bench.loop.pden_delay_s = case["pden_delay_s"]

    # Set the first band of the search or force the band, once the registers take writes
    writes = []
    if case["start_band"]:
        writes.append((START_BAND, case["start_band"]))
    if case["forced_band"] is not None:
        writes.append((BAND_OVR, 0x80 | case["forced_band"]))
    if writes:
        for _ in range(2):
            await bench.cycle()
            record()
    for address, data in writes:
        await bench.write(address, data)
        record()
    change = case["rate_change"]
    change_time = relock_time = None
    held = 0
    while bench.cycles < max_cycles:
        await bench.cycle()
        record()
        if change and change_time is None and bench.loop.time_s >= change[0]:
            bench.loop.fin_hz = change[1]
            change_time = bench.loop.time_s
            held = 0
            continue
        if bench.failed():
            break
        # After a rate change, count only a lock at one period
        good = bench.locked() and (change_time is None or bench.at_period())
        held = held + 1 if good else 0
        if change_time is not None and relock_time is None and held == 1:
            relock_time = bench.loop.time_s - change_time
        if held >= hold_cycles and (not change or change_time is not None):
            break
    return {
        "name": case["name"],
        "lock_time_s": bench.lock_time_s,
        "relock_time_s": relock_time,
        "band": bench.outputs["band"],
        "harmonic": bench.harmonic,
        "cal_fail": bool(bench.outputs["cal_fail"]),
        "locked": bench.locked(),
        "delay_s": bench.loop.delay,
        "cycles": bench.cycles,
        "pden_rises": rises,
        "signature": case_signature(rows),
    }


@cocotb.test()
async def start_cases(dut):
    setup, params = load_setup()
    results = []
    for case in setup["start_cases"]:
        bench = Bench(dut, params)
        results.append(await start_case(bench, case, setup["max_cycles"], setup["hold_cycles"]))
        save(results)
        result = results[-1]
        dut._log.info(f"start case {case['name']}: lock {result['lock_time_s']}, band {result['band']}, "
                      f"harmonic {result['harmonic']}, CAL_FAIL {result['cal_fail']}, "
                      f"signature {result['signature'][:12]}")
