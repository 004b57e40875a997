#!/usr/bin/env python3
"""Typical power of the analog blocks and the logic"""

import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from parade_tap import blocks, flow, lockpoint, power, spice  # noqa: E402

ICP_BY_BAND = tuple(tomllib.loads((ROOT / "model" / "control.toml").read_text())["icp_by_band"])

EDGE = 20e-12
SOURCE_OHMS = 100
FIRST_EDGE = 50e-12

# Lane code held on the interpolator, the lane register's reset value
LANE_CODE = 0

# PDEN rises half a period ahead of this input edge, once the line carries wavefronts
ENABLE_CYCLE = 3

# Length of the start run with the input clock held low, short of PDEN
START_TIME = 0.6e-9
NODE_RE = re.compile(r"(?m)^\.ic v\(([^)]+)\) = (\S+)$")

# Cycles of CLKDIV that settle the loop after PDEN, and cycles averaged
SETTLE_CLKDIV = 2
WINDOW_CLKDIV = 2

# A 4 ps step stopped the run at 1.2 ns with the timestep too small
MAX_STEP = 2e-12

SOLVER = ".options method=trap klu"
RUN_MINUTES = 15

# Logic at CLKDIV, fin / 8
FLOW_NAMES = ["TC_NLDM_LIB_FILES", "PRIMARY_VT_TAG", "DONT_USE_CELLS", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT"]
RTL = ("pt_ctrl_pkg.sv", "pt_lane_dec.sv", "pt_ctrl.sv")
TESTBENCH = "benches/rtl/power_tb.sv"
CLKDIV_PS = 2500
TOOL_SECONDS = 300

# Lock over the window. The tt run at 3.2 GHz sat 1.2 to 1.6 ps short and drifted by 0.3 ps; a loop still
# settling from the start, or a line on another harmonic, sits tens of ps off.
LOCK_LIMIT = 4e-12
DRIFT_LIMIT = 1e-12

# Blocks of pt_dll, by instance
SHARES = {
    "input buffer": ("XINBUF",),
    "bias": ("XBIAS",),
    "core (regulator, line, tap loads)": ("XCORE",),
    "phase detector": ("XPFD",),
    "pump": ("XCP",),
    "ladder and rail samplers": ("XLADDER", "XRAILLO", "XRAILHI", "XRAILSR"),
    "interpolator": ("XINTERP",),
    "monitor sampler": ("XMONITOR",),
    "dividers": ("XDIV", "XALIVE8", "XALIVE64", "XREFDIV8", "XREFDIV64"),
    "clock detector": ("XCKDET",),
}


def cpu_seconds(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - started + children.ru_utime + children.ru_stime


# Analog deck

def lane_levels(code):
    """EVEN, ODD and WEIGHT levels of a lane code, as pt_lane_dec decodes it."""
    sector, fine = code >> 4, code & 15
    ones = 16 - fine if sector & 1 else fine
    levels = {f"even{k}": int(k == (sector + 1) >> 1 & 3) for k in range(4)}
    levels |= {f"odd{k}": int(k == sector >> 1) for k in range(4)}
    levels |= {f"weight{k}": int(k < ones) for k in range(16)}
    return levels


def logic_sources(band, vdd, enable):
    """Sources for the outputs of pt_ctrl in lock."""
    icp = ICP_BY_BAND[band]
    levels = {"b0": band & 1, "b1": band >> 1 & 1, "icp0": icp & 1, "icp1": icp >> 1 & 1, "preset": 0}
    levels |= lane_levels(LANE_CODE)
    lines = [f"V{name} {name} 0 {vdd * level:g}" for name, level in levels.items()]
    lines.append(f"Vpden pden 0 pwl(0 0 {enable:.4e} 0 {enable + EDGE:.4e} {vdd:g})")
    return lines


def saved(instances):
    return (["v(xdut.ref)", "v(xdut.fb)", "v(clkdiv)", "v(xdut.vctrl)", "v(xdut.vreg)", "i(vdd)"]
            + [f"i(vs_{instance.lower()})" for instance in instances])


def deck(env, point, copy, instances, stop, data, guess=None, start=False):
    vdd = float(env["vdd"])
    period = 1 / env["fin"]
    enable = FIRST_EDGE + (ENABLE_CYCLE - 0.5) * period
    ph = " ".join(f"ph{k}" for k in range(8))
    nh = " ".join(f"nh{k}" for k in range(8))
    lane = " ".join([*(f"even{k}" for k in range(4)), *(f"odd{k}" for k in range(4)),
                     *(f"weight{k}" for k in range(16))])
    supplies = " ".join(f"vdd_{instance.lower()}" for instance in instances)
    ic = {"xdut.vctrl": point["vctrl"], "xdut.vctrlhi": point["vctrl"], "xdut.vctrlsr": point["vctrl"],
          "xdut.vreg": point["vreg"]}
    ic |= {f"vdd_{instance.lower()}": vdd for instance in instances}
    items = [f"v({node})={value:.5f}" for node, value in ic.items()]
    vectors = saved(instances)
    lines = [
        "* parade-tap power at lock",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{ROOT / "spice" / "pt_line.sp"}"',
        f'.include "{ROOT / "spice" / "pt_core.sp"}"',
        "",
        "* pt_dll with a supply port for each block",
        copy,
        "* supply, and a 0 V source into each block",
        f"Vdd vdd 0 {vdd:g}",
        *(f"Vs_{instance.lower()} vdd vdd_{instance.lower()} 0" for instance in instances),
        "",
        "* input clock through its source impedance, outside the IP, held low in the start run",
        f"Vsrc src 0 0" if start else
        f"Vsrc src 0 pulse(0 {vdd:g} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.6g} {period:.6g})",
        f"Rsrc src ckin {SOURCE_OHMS}",
        "",
        "* outputs of pt_ctrl in lock",
        *logic_sources(point["band"], vdd, enable),
        "",
        f"Xdut ckin {ph} {nh} ckout clkdiv ckloss b0 b1 icp0 icp1 preset pden {lane}",
        f"+ hl0 hl1 hl2 railhi railsr raillo alive mon vdd 0 {supplies} pt_dll_power",
        "",
        "* Start C_loop, the rail filters and VREG at the lock point. Initial voltages across capacitors to VDD",
        "* count from the supply nodes, so they are set too, on the blocks' own ports, because KLU refuses an",
        "* .ic on a node that only voltage sources touch.",
        ".ic " + " ".join(items),
        "",
        "* Start every other node from the guess, under uic",
        *start_lines(guess or {}),
        "",
        *(".save " + " ".join(vectors[k:k + 8]) for k in range(0, len(vectors), 8)),
        SOLVER,
        f".tran {MAX_STEP:.0e} {stop:.4e} 0 {MAX_STEP:.0e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrnodev {data}" if start else f"wrdata {data} " + " ".join(vectors),
        f"echo {spice.MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_lines(guess):
    """.ic lines of the nodes to start from, six nodes a line."""
    items = [f"v({node})={volts:.6g}" for node, volts in sorted(guess.items())]
    return [".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]


def node_voltages(text, skip=()):
    """Node voltages inside pt_dll from a wrnodev file, keyed by node, less the nodes in skip.

    Nodes outside pt_dll are set by the bench's sources, and KLU refuses an .ic on some of them.
    """
    try:
        found = {node: float(volts) for node, volts in NODE_RE.findall(text)}
    except ValueError as garbled:
        raise spice.SimulationError(f"power: the start run wrote a garbled node voltage ({garbled})") from None
    state = {node: volts for node, volts in found.items() if node.startswith("xdut.") and node not in skip
             and "#" not in node}
    if not state:
        raise spice.SimulationError("power: the start run wrote no node voltages inside pt_dll")
    return state


def analog(env, point, folder):
    """Mean supply current of pt_dll in lock, its shares, and the lock figures over the window."""
    vdd = float(env["vdd"])
    period = 1 / env["fin"]
    copy, instances = power.split_supply((ROOT / "spice" / "pt_dll.sp").read_text(), "pt_dll", "pt_dll_power")
    # One CLKDIV cycle more than the settling and the window, whatever phase the dividers start in
    stop = FIRST_EDGE + (8 * (SETTLE_CLKDIV + WINDOW_CLKDIV + 1) + 1) * period
    print(f"power: pt_dll for {stop * 1e9:.2f} ns, PDEN at input edge {ENABLE_CYCLE}, lane code {LANE_CODE}",
          flush=True)
    data = "power.txt"

    # Settle pt_dll from the bias and pump's own operating point with the input clock held low, so that every
    # node comes to rest, and start the run from that state under uic. No operating point of the whole of pt_dll
    # was found with the pump's tracking reference, not even from that state as a guess.
    guess = blocks.pump_point(env["header"], env["netlist"], folder, ICP_BY_BAND[point["band"]], point["vctrl"])
    spice.run(deck(env, point, copy, instances, START_TIME, "start.ic", guess, start=True), folder,
              "power_start", minutes=RUN_MINUTES)
    held = {"xdut.vctrl", "xdut.vctrlhi", "xdut.vctrlsr", "xdut.vreg"}
    state = node_voltages((folder / "start.ic").read_text(), held)
    spice.run(deck(env, point, copy, instances, stop, data, state), folder, "power", minutes=RUN_MINUTES)
    wave = spice.read_wrdata(folder / data)
    if wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"power: transient stopped at {wave['time'][-1]:.4g} s")
    return evaluate(wave, vdd, period, instances)


def evaluate(wave, vdd, period, instances):
    """Supply current, shares and lock figures over the last whole CLKDIV cycles of a run."""
    missing = [name for name in saved(instances) + ["time"] if name not in wave]
    if missing:
        raise ValueError(f"the waveform has no {', '.join(missing)}")
    t = wave["time"]
    clkdiv_period = 8 * period
    begin, end = power.whole_cycles(t, wave["v(clkdiv)"], vdd / 2, WINDOW_CLKDIV)
    if begin < SETTLE_CLKDIV * clkdiv_period:
        raise ValueError(f"the window starts at {begin * 1e9:.3f} ns, before the loop has settled")
    if abs((end - begin) / WINDOW_CLKDIV - clkdiv_period) > 0.01 * clkdiv_period:
        raise ValueError(f"CLKDIV runs at {WINDOW_CLKDIV / (end - begin) / 1e6:.1f} MHz, not at a divide by 8")
    lock = power.lock_figures(t, wave["v(xdut.ref)"], wave["v(xdut.fb)"], vdd / 2, period, begin, end,
                              LOCK_LIMIT, DRIFT_LIMIT)
    total = -power.mean_between(t, wave["i(vdd)"], begin, end)
    currents = {instance: power.mean_between(t, wave[f"i(vs_{instance.lower()})"], begin, end)
                for instance in instances}
    shares = power.share_currents(currents, SHARES)
    power.check_sum(total, shares)
    vctrl = [float(np.interp(moment, t, wave["v(xdut.vctrl)"])) for moment in (begin, end)]
    vreg = power.mean_between(t, wave["v(xdut.vreg)"], begin, end)
    return {"total": total, "shares": shares, "lock": lock, "window": (begin, end), "vctrl": vctrl, "vreg": vreg}


# Logic

def typical_libraries(values):
    """Typical Liberty files of the flow and the gate models of the same cells."""
    libraries = [Path(name) for name in values["TC_NLDM_LIB_FILES"]]
    for library in libraries:
        if "_TT_" not in library.name or not library.is_file():
            raise ValueError(f"{library} is not a typical Liberty file")
    tag = values["PRIMARY_VT_TAG"][0]
    models = sorted((Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "verilog" / "stdcell")
                    .glob(f"asap7sc7p5t_*_{tag}VT_TT_*.v"))
    if len(models) != len(libraries):
        raise ValueError(f"{len(models)} gate model files for {len(libraries)} Liberty files")
    return libraries, models


def run_tool(command, folder, name, timeout=TOOL_SECONDS):
    """Run a tool in the folder with its output in NAME.log, and fail on a non-zero exit."""
    log = folder / f"{name}.log"
    print(f"power: {name}: {' '.join(str(part) for part in command[:2])} ...", flush=True)
    try:
        with open(log, "w") as handle:
            status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        raise ValueError(f"{name} ran past {timeout} s, see {log}") from None
    except FileNotFoundError:
        raise ValueError(f"{command[0]} not found") from None
    if status != 0:
        raise ValueError(f"{name} exited with {status}, see {log}")
    return log.read_text(errors="replace")


def synthesise(folder, values, libraries):
    """Gate netlist of pt_ctrl on the typical Liberty, mapped as the flow maps it."""
    liberty = " ".join(f"-liberty {library}" for library in libraries)
    dont_use = " ".join(f"-dont_use {cell}" for cell in values["DONT_USE_CELLS"])
    tiehi, tielo = values["TIEHI_CELL_AND_PORT"], values["TIELO_CELL_AND_PORT"]
    sources = " ".join(str(ROOT / "rtl" / name) for name in RTL)
    script = "\n".join([
        "read_liberty -lib " + " ".join(str(library) for library in libraries),
        f"read_slang {sources}",
        "synth -top pt_ctrl -flatten",
        "select -assert-none t:$dlatch t:$_DLATCH_*",
        "opt -purge",
        f"dfflibmap {liberty} {dont_use}",
        "opt",
        "setundef -zero",
        f"abc -D {CLKDIV_PS} {liberty} {dont_use}",
        "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {tiehi[0]} {tiehi[1]} -locell {tielo[0]} {tielo[1]}",
        "check -assert",
        f"tee -o synth_stat.txt stat {liberty}",
        "write_verilog -noattr -noexpr -nohex -nodec pt_ctrl_gates.v",
    ]) + "\n"
    (folder / "synth.ys").write_text(script)
    run_tool(["yosys", "-q", "-l", "synth_full.log", "synth.ys"], folder, "synth")
    netlist = folder / "pt_ctrl_gates.v"
    if not netlist.is_file():
        raise ValueError("yosys wrote no netlist")
    return netlist


def simulate(folder, netlist, models, band):
    """Activity of the gate netlist from reset through lock and two monitor sweeps."""
    image = folder / "power_tb.vvp"
    sources = [str(ROOT / TESTBENCH), str(netlist)] + [str(model) for model in models]
    run_tool(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image)] + sources, folder, "compile")
    vcd = folder / "pt_ctrl.vcd"
    vcd.unlink(missing_ok=True)
    log = run_tool(["vvp", "-n", str(image), f"+band={band}", f"+vcd={vcd}"], folder, "activity")
    run = power.read_activity_log(log, band)
    if not vcd.is_file():
        raise ValueError("the simulation wrote no activity")
    return vcd, run


def logic_power(folder, netlist, vcd, libraries):
    """Power of the gate netlist from OpenSTA with the simulated activity, in W."""
    script = "\n".join([
        *(f"read_liberty {library}" for library in libraries),
        f"read_verilog {netlist}",
        "link_design pt_ctrl",
        f"read_sdc {ROOT / 'flow' / 'pt_ctrl.sdc'}",
        f"read_vcd -scope power_tb/dut {vcd}",
        "report_activity_annotation",
        "report_power -digits 4",
    ]) + "\n"
    (folder / "power.tcl").write_text(script)
    log = run_tool(["sta", "-no_splash", "-no_init", "-exit", "power.tcl"], folder, "sta")
    annotated, missing = power.read_annotation(log)
    if missing:
        raise ValueError(f"{missing} of {annotated + missing} pins have no simulated activity")
    return power.read_power(log), annotated


def logic(folder, band):
    folder.mkdir(parents=True, exist_ok=True)
    values = flow.flow_variables(FLOW_NAMES)
    libraries, models = typical_libraries(values)
    netlist = synthesise(folder, values, libraries)
    vcd, run = simulate(folder, netlist, models, band)
    figures, annotated = logic_power(folder, netlist, vcd, libraries)

    # Drop the activity, about 20 MB
    vcd.unlink()
    cells = power.read_cell_count((folder / "synth_stat.txt").read_text())
    print(f"power: pt_ctrl has {cells} cells, lock at CLKDIV cycle {run['lock_cycle']}, run of {run['cycles']} "
          f"cycles, {annotated} pins annotated", flush=True)
    return {**figures, **run, "cells": cells}


def main():
    env = blocks.signoff_environment("power", frequency=True)
    fin = env["fin"]
    folder = env["folder"]
    vdd = float(env["vdd"])
    started = time.process_time()
    print(f"power: corner {env['corner']}, {fin / 1e9:.2f} GHz, VDD {vdd:g} V", flush=True)

    # Find the lock point at the input
    point = lockpoint.lock_point(env, fin, folder / "lock")
    band = point["band"]
    print(f"power: lock point band {band}, VCTRL {point['vctrl']:.4f} V, VREG {point['vreg']:.4f} V", flush=True)

    # Run pt_dll in lock, then synthesise and simulate pt_ctrl locking in the same band
    result = analog(env, point, folder)
    gates = logic(folder / "logic", band)
    if gates["icp"] != ICP_BY_BAND[band]:
        raise ValueError(f"pt_ctrl drives ICP {gates['icp']} in band {band}, the analog run {ICP_BY_BAND[band]}")

    # Report
    begin, end = result["window"]
    lock = result["lock"]
    analog_mw = result["total"] * vdd * 1e3
    logic_mw = gates["total"] * 1e3
    print(f"note: lock point from the search: band {band}, ICP {ICP_BY_BAND[band]}, VCTRL {point['vctrl']:.4f} V, "
          f"VREG {point['vreg']:.4f} V, D {point['delay_s'] * 1e12:.2f} ps; lane code {LANE_CODE}, PRESET low")
    print(f"note: window {begin * 1e9:.3f} to {end * 1e9:.3f} ns, {WINDOW_CLKDIV} CLKDIV cycles; D - T "
          f"{lock['low'] * 1e12:+.2f} to {lock['high'] * 1e12:+.2f} ps over {lock['count']} FB edges, drift "
          f"{lock['drift'] * 1e12:+.3f} ps; VCTRL {result['vctrl'][0]:.4f} to {result['vctrl'][1]:.4f} V, "
          f"VREG {result['vreg']:.4f} V")
    for name, current in result["shares"].items():
        print(f"note: share {name} {current * 1e6:.1f} uA, {current * vdd * 1e3:.4f} mW")
    print(f"note: analog {result['total'] * 1e6:.1f} uA, {analog_mw:.4f} mW; the input clock source is outside "
          "the IP and is not counted")
    print(f"note: share logic {logic_mw:.4f} mW (internal {gates['internal'] * 1e3:.4f}, switching "
          f"{gates['switching'] * 1e3:.4f}, leakage {gates['leakage'] * 1e3:.5f}), pt_ctrl of {gates['cells']} "
          f"cells from synthesis without clock tree or wires, {gates['cycles']} CLKDIV cycles at "
          f"{1e-6 / (CLKDIV_PS * 1e-12):.0f} MHz, lock at cycle {gates['lock_cycle']}, monitor sweeps to code "
          f"{gates['crossing']} ending at cycles {', '.join(map(str, gates['sweep_cycles']))}")
    cpu = cpu_seconds(started)
    print(f"note: cpu {cpu:.0f} s")
    print(f"analog_mw = {analog_mw:.4f}")
    print(f"logic_mw = {logic_mw:.4f}")
    print(f"total_mw = {analog_mw + logic_mw:.4f}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"power: failed, {failure}", file=sys.stderr)
        sys.exit(1)
