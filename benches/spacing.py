#!/usr/bin/env python3
"""Tap spacing over fixed mismatch seeds"""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from parade_tap import blocks, interp, measure, spice  # noqa: E402
from parade_tap import spacing  # noqa: E402

# numpy default_rng seeds of the run
SEEDS = tuple(range(1, 21))

CELLS = ("pt_inbuf", "pt_stage", "pt_tapbuf", "pt_reg", "pt_bias", "pt_cp", "pt_pfd", "pt_restore", "pt_sampler",
         "pt_sampler_n", "pt_ladder", "pt_interp", "pt_div8", "pt_ckdet")
SEEDED = {"pt_core", "pt_reg", "pt_line", "pt_stage", "pt_tapbuf", "pt_restore", "pt_pfd", "pt_pfd_flop",
          "pt_pfd_drive", "pt_cp"}
ICP_BY_BAND = tuple(tomllib.loads((ROOT / "model" / "control.toml").read_text())["icp_by_band"])

EDGE = 25e-12
SOURCE_OHMS = 50
CLOCK_DELAY = 50e-12
VH_MARGIN = 0.06

# The loop bench found a 2 ps cap within 0.05 ps of 1 ps on its steady figures
MAX_STEP = 2e-12

# The first warm run of a seed runs at a longer step, for a quarter fewer Newton iterations. At the six points it
# moved each seed's restored static error by at most 0.33 ps and its spacing errors by at most 0.27 ps, and the
# printed figures by -0.14 to +0.18 ps (static_error_ps) and -0.08 to +0.03 ps (error_ps), against a seed-to-seed
# sigma of 4.65 ps of the static error at tt and 3.2 GHz (doc/attempts/bench_cpu.md, "Cuts after the project's CI
# at 224 core-minutes").
# A run that stops on its time step runs again at MAX_STEP.
FIRST_STEP = 3e-12

# Cold runs start from the operating point with the line idle, so VREG needs most of SETTLE to recover
SETTLE = 1.5e-9
BAND_DWELL = 1.0e-9
PDEN_AT = 1.0e-9
S_GUESS = 6.0
STOPPED_STEP = 0.04

# Warm runs start from a nominal state this share of a period ahead of a P0 edge, so that every measured edge
# passes seeded devices only
GUARD = 0.4
FOLLOWER_GAIN = 0.98

# The pump charge is taken over one period that ends this share of a period after the FB edge, because its
# charge sharing has settled by then (within 0.006 fC of the period centred on the edge)
AFTER_FB = 0.3

# Room for the FB edge of a seed's first warm run beyond where the nominal run put it
FB_ROOM = 30e-12

# The FB edge of the second run moves by its skew and by a quarter more with REF (tt, 2.4 GHz), and the skew came
# out at 0.65 to 1.4 times the planned move at ss_cold, so the run is planned for 0.6 to 2 times the move
FB_FOLLOW = (0.6, 2.0)
SECOND_ROOM = 5e-12

# Pump charge a picosecond of skew, near ICP 2 and 3, to place the second run of a seed
PUMP_GAIN_GUESS = 0.08e-15 / 1e-12
MIN_SEPARATION = 3e-12

# Cold runs that may be spent finding the nominal lock, and the skew from it that is close enough
NOMINAL_TRIES = 3

# Lowest guess below VREFSR, enough for band 3 at ff_hot, whose lock lies 0.12 V under it
LOCK_REACH = 0.25
NOMINAL_CLOSE = 12e-12
MINUTES = 10

# Loads of the seeded blocks in pt_dll that the line drives outside its core
#   CK      logic clock divider, clock-loss detector, monitor sampler clock
#   CKB     monitor sampler clock
#   CKOUT   monitor sampler input
#   REF     alive divider
#   FB      FB divider, with the same load as REF
#   VREG    low rail sampler
#   VCTRL   high and search rail samplers through their 1 Mohm, 10 fF filters
# The second dividers of the alive and FB chains load only the first ones, so they are left out.
LOADS = (
    "Xdiv ck clkdiv vddl 0 pt_div8",
    "Xckdet ck vbp ckloss vddl 0 pt_ckdet",
    "Xmonitor ck ckb ckout mon monb vddl 0 pt_sampler_n",
    "Xalive8 ref alive8 vddl 0 pt_div8",
    "Xfbdiv8 fb fbdiv8 vddl 0 pt_div8",
    "Xraillo vreflo vreg clkdiv raillo raillob vddl 0 pt_sampler",
    "Xrailhi vctrlhi vrefhi clkdiv railhi railhib vddl 0 pt_sampler_n",
    "Xrailsr vrefsr vctrlsr clkdiv railsr railsrb vddl 0 pt_sampler_n",
)
LOAD_WIRES = ("vctrlhi", "vctrlsr", "clkdiv", "raillob", "railhib", "railsrb", "monb", "alive8", "fbdiv8")
DIVIDERS = (("xdiv", "ck", "clkdiv"), ("xalive8", "ref", "alive8"), ("xfbdiv8", "fb", "fbdiv8"))


def options():
    parser = argparse.ArgumentParser(description="tap spacing over fixed mismatch seeds")
    parser.add_argument("--corner", help="corner outside signoff")
    parser.add_argument("--fin-ghz", type=float, help="input frequency outside signoff")
    parser.add_argument("--dir", help="run folder outside signoff")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N seeds of the run")
    parser.add_argument("--groups", default=",".join(spacing.GROUPS), help="device groups that draw offsets")
    return parser.parse_args()


def rail_filter():
    """The rail samplers' VCTRL filters, taken from pt_dll so that the bench follows its values."""
    cells = spacing.parse_cells((ROOT / "spice" / "pt_dll.sp").read_text())
    return spacing.element_lines(cells, "pt_dll", ("rrailhi", "crailhi", "rrailsr", "crailsr"))


def load_start(vdd, vctrl, state):
    """Start voltages of the loads: samplers in precharge, dividers at CLKDIV low, detector ramps cleared.

    The rail filters start at VCTRL, because their 10 ns settling would otherwise reach the pump charge through
    the VCTRL source.
    """
    nodes = {"vctrlhi": vctrl, "vctrlsr": vctrl}
    for instance, q, qb in (("xmonitor", "mon", "monb"), ("xrailhi", "railhi", "railhib"),
                            ("xrailsr", "railsr", "railsrb")):
        nodes.update(interp.sampler_precharge(instance, q, qb, vdd))

    # The PMOS sampler evaluates while CLKDIV is low, so it starts from its reset state holding Q high
    inside = {"op": 0.0, "on": 0.0, "dp": 0.0, "dn": 0.0, "opb": vdd, "onb": vdd, "s": vdd / 2, "q1": vdd / 2,
              "b1": 0.0}
    nodes.update({f"xraillo.{name}": value for name, value in inside.items()})
    nodes.update({"raillo": vdd, "raillob": 0.0})
    for instance, clock, out in DIVIDERS:
        rest = divider_rest(vdd, state[clock] > vdd / 2)
        nodes.update({f"{instance}.{name}": value for name, value in rest.items()})
        nodes[out] = 0.0

    # Detector ramps start cleared, so that the detector does not kick VBP, which the pump shares
    inside = {"ckn": 0.0 if state["ck"] > vdd / 2 else vdd, "ra": 0.0, "rb": 0.0, "sa": vdd, "sb": vdd,
              "ta": vdd, "tb": vdd, "nx": 0.0}
    nodes.update({f"xckdet.{name}": value for name, value in inside.items()})
    nodes["ckloss"] = 0.0
    return nodes


def toggle_rest(vdd, clock_high):
    """Nodes of one pt_div8 toggle stage holding Q low, with its clock held at a level."""
    if clock_high:
        return {"ps": vdd, "a": 0.0, "b": vdd, "es": 0.0, "os": 0.0, "q": 0.0}
    return {"ps": vdd, "a": vdd, "b": vdd, "es": vdd - 0.2, "os": 0.0, "q": 0.0}


def divider_rest(vdd, clock_high):
    """Nodes of a pt_div8 with every stage holding Q low, so that CLKDIV starts low."""
    nodes = {"qb": vdd}
    for stage in (1, 2, 3):
        rest = toggle_rest(vdd, clock_high if stage == 1 else False)
        nodes.update({f"{name}{stage}": value for name, value in rest.items()})
    return nodes


def environment(args):
    """Header, netlist text, folder, VDD and frequency, from signoff or from the options."""
    if args.corner is None:
        env = blocks.signoff_environment("spacing", frequency=True)
        env["netlist_text"] = Path(env["netlist"]).read_text()
        return env
    if args.fin_ghz is None or args.dir is None:
        raise SystemExit("spacing: --corner needs --fin-ghz and --dir")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    text, vdd = blocks.header(args.corner, args.fin_ghz)
    header = folder / "header.spice"
    header.write_text(text)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
    return {"header": str(header), "netlist": str(netlist), "folder": folder, "vdd": vdd, "corner": args.corner,
            "fin": args.fin_ghz * 1e9, "netlist_text": netlist.read_text()}


class Bench:
    def __init__(self, env, groups):
        self.env = env
        self.groups = groups
        self.vdd = env["vdd"]
        self.period = 1 / env["fin"]
        self.folder = Path(env["folder"])
        text = env["netlist_text"] + "\n".join((ROOT / "spice" / f"{name}.sp").read_text()
                                                for name in ("pt_line", "pt_core"))
        self.cells = spacing.parse_cells(text)
        missing = SEEDED - set(self.cells)
        if missing:
            raise ValueError(f"the netlist has no {', '.join(sorted(missing))}")
        self.devices = (spacing.devices_under(self.cells, "pt_core", "xcore", SEEDED)
                        + spacing.devices_under(self.cells, "pt_pfd", "xpfd", SEEDED)
                        + spacing.devices_under(self.cells, "pt_cp", "xcp", SEEDED))
        self.spent = dict.fromkeys(PARTS.values(), 0.0)
        self.unloaded = {}

    def run(self, text, name, minutes=MINUTES):
        """spice.run in the run folder, with the CPU of ngspice added to the part of the bench that the run is."""
        started = os.times()
        try:
            return spice.run(text, self.folder, name, minutes=minutes)
        finally:
            ended = os.times()
            self.spent[part_of(name)] += (ended.children_user + ended.children_system
                                          - started.children_user - started.children_system)

    # Decks

    def clock(self, shift, stop):
        """PWL of the input clock from time shift of the cold runs' pulse train on."""
        period, vdd = self.period, self.vdd
        points = []
        first = max(0, math.floor((shift - CLOCK_DELAY) / period) - 1)
        cycle = first
        while True:
            rise = CLOCK_DELAY + cycle * period - shift
            corners = [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
            points += corners
            if rise > stop:
                break
            cycle += 1
        level = float(np.interp(0.0, [p[0] for p in points], [p[1] for p in points], left=0.0))
        kept = [(0.0, level)] + [p for p in points if p[0] > 0]
        return " ".join(f"{t:.6e} {v:.4g}" for t, v in kept)

    def deck(self, name, band, vctrl, stop, shift=0.0, pden=None, offsets=None, ic=None, guess=None,
             snapshot=False, extra=(), cold=False, icp=None, step=MAX_STEP):
        """One transient of the line with every load of pt_dll, VCTRL held by a source.

        A cold run solves its operating point without the dividers, detector and samplers, whose flops and latches
        leave it several solutions, and then holds every node there through .ic with those loads at rest.
        """
        vdd = self.vdd
        copies = []
        core, pfd, pump = "pt_core", "pt_pfd", "pt_cp"
        if offsets is not None:
            core = spacing.seeded_copy(self.cells, "pt_core", "xcore", offsets, SEEDED, copies)
            pfd = spacing.seeded_copy(self.cells, "pt_pfd", "xpfd", offsets, SEEDED, copies)
            pump = spacing.seeded_copy(self.cells, "pt_cp", "xcp", offsets, SEEDED, copies)
        if isinstance(band, int):
            b0 = f"{vdd * (band & 1):g}"
            b1 = f"{vdd * (band >> 1 & 1):g}"
            icp = ICP_BY_BAND[band] if icp is None else icp
        else:
            b0 = "pwl(" + " ".join(f"{t:.4e} {vdd * (b & 1):g}" for t, b in band) + ")"
            b1 = "pwl(" + " ".join(f"{t:.4e} {vdd * (b >> 1 & 1):g}" for t, b in band) + ")"
            icp = ICP_BY_BAND[band[0][1]] if icp is None else icp
        if pden is None:
            pden_source = "0"
        elif pden <= 0:
            pden_source = f"{vdd:g}"
        else:
            pden_source = f"pwl(0 0 {pden:.4e} 0 {pden + EDGE:.4e} {vdd:g})"
        taps = " ".join(f"ph{k} nh{k}" for k in range(9))
        lane = ([f"ph{k}" for k in range(8)] + [f"nh{k}" for k in range(8)]
                  + ["vdd", "0", "0", "0", "vdd", "0", "0", "0"] + ["0"] * 16 + ["vbp", "ckout", "vdd", "0"])
        vectors = ([f"v(ph{k})" for k in range(8)] + [f"v(nh{k})" for k in range(8)]
                   + ["v(ref)", "v(fb)", "v(vreg)", "i(vctrl)", "i(vdd)"] + list(extra))
        head = [
            f"* spacing {name}",
            f'.include "{self.env["header"]}"',
            f'.include "{self.env["netlist"]}"',
            f'.include "{ROOT / "spice" / "pt_line.sp"}"',
            f'.include "{ROOT / "spice" / "pt_core.sp"}"',
            "",
            *copies,
            "* supply, band and pump code",
            f"Vdd vdd 0 {vdd:g}",
            f"Vb0 b0 0 {b0}",
            f"Vb1 b1 0 {b1}",
            f"Vicp0 icp0 0 {vdd * (icp & 1):g}",
            f"Vicp1 icp1 0 {vdd * (icp >> 1 & 1):g}",
            f"Vpden pden 0 {pden_source}",
            "",
            "* input clock through its source impedance",
            f"Vck cksrc 0 pwl({self.clock(shift, stop)})",
            f"Rck cksrc ckin {SOURCE_OHMS}",
            "Xinbuf ckin ck ckb vdd 0 pt_inbuf",
            "Xbias vbn vbp vdd 0 pt_bias",
            "",
            "* control held",
            f"Vctrl vctrl 0 {vctrl:.5f}",
            "",
            "* line, restorers and samplers, lane interpolator on code 0",
            f"Xcore ck ckb b0 b1 vctrl vbn ref fb hl0 hl1 hl2 {taps} vreg vdd 0 {core}",
            "Xinterp " + " ".join(lane) + " pt_interp",
            "",
            "* phase detector and pump",
            f"Xpfd ref fb pden inc incb dec decb vdd 0 {pfd}",
            f"Xcp inc incb dec decb 0 icp0 icp1 vbn vbp vctrl vdd 0 {pump}",
            "Xladder vreflo vrefsr vrefhi vdd 0 pt_ladder",
            "",
            "* wire loads",
            *(f"Cw{node} {node} 0 {{0.15f*wire}}" for node in
              ("ref", "fb", "inc", "incb", "dec", "decb", "vreg", "vctrl", "ckout", "ck", "ckb",
               "vbn", "vbp", "vreflo", "vrefsr", "vrefhi")),
            "",
        ]

        # The loads have their own supply, so that the supply note stays the line's and pump's
        loads = [
            "* dividers, clock-loss detector and samplers of pt_dll",
            f"Vddl vddl 0 {vdd:g}",
            *LOADS,
            *rail_filter(),
            *(f"Cw{node} {node} 0 {{0.15f*wire}}" for node in LOAD_WIRES),
            "",
        ]
        # Hold every node at the operating point without the loads, and the loads at rest
        if cold:
            ic = self.unloaded_state(name, head, vctrl, ic, guess)
            ic.update(load_start(vdd, vctrl, ic))
            guess = None
        lines = head + loads
        lines += cards(ic, guess)

        # Keep only the written vectors of a run without a snapshot, which saves solver time
        if not snapshot:
            lines += [".save " + " ".join(vectors[k:k + 8]) for k in range(0, len(vectors), 8)]
        lines += [
            *SOLVER,
            ".control",
            f"tran {step:.0e} {stop:.5e} 0 {step:.0e}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(vectors),
        ]
        if snapshot:
            lines.append(f"write {name}.raw")
        lines += ["echo RUN_COMPLETE", "quit", ".endc", ".end"]
        self.run("\n".join(lines) + "\n", name)
        wave = spice.read_wrdata(self.folder / f"{name}.txt")
        os.remove(self.folder / f"{name}.txt")
        if wave["time"][-1] < 0.999 * stop:
            raise spice.SimulationError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s")
        return wave

    def unloaded_state(self, name, head, vctrl, ic, guess):
        """Node voltages at time zero of the deck without the loads, from a transient of one step.

        The operating point starts from the unloaded state of the earlier cold run nearest in VCTRL, with the bias and
        pump taken from guess, so that Newton converges without gmin stepping.
        """
        earlier = start_guess(self.unloaded, vctrl, ic, guess)

        def solve(start):
            lines = head + cards(ic, start) + [
                *SOLVER,
                ".control",
                f"tran {MAX_STEP:.0e} {MAX_STEP:.0e} 0 {MAX_STEP:.0e}",
                f"write {name}_op.raw",
                "echo RUN_COMPLETE",
                "quit",
                ".endc",
                ".end",
            ]
            self.run("\n".join(lines) + "\n", f"{name}_op")

        # Fall back to the bias and pump guess alone if the earlier state leads nowhere
        try:
            solve(earlier)
        except spice.SimulationError as failure:
            if earlier == guess or not spice.SOLVER_FAILURE_RE.search(str(failure)):
                raise
            print(f"spacing: {name}_op found no operating point from the earlier state, started again", flush=True)
            solve(guess)
        raw = self.folder / f"{name}_op.raw"
        _, state = spacing.read_state(raw, 0.0)
        os.remove(raw)
        self.unloaded[vctrl] = dict(state)
        return state

    # Reading a run

    def point(self, wave, start, vctrl):
        """Spacing, restored skew, pump charge, VREG and supply current of the first cycle from start."""
        t = wave["time"]
        period = self.period
        taps = [(wave[f"v(ph{k})"], wave[f"v(nh{k})"]) for k in range(8)]
        errors, first = spacing.tap_spacing_errors(t, taps, start, period)
        ref = spacing.rising(t, wave["v(ref)"], self.vdd / 2)
        fb = spacing.rising(t, wave["v(fb)"], self.vdd / 2)
        skew, fb_edge = spacing.restored_skew(ref, fb, first + period / 2, period)

        # Charge that the pump puts on VCTRL flows into the holding source. A whole period is taken, because
        # charge sharing in the pump runs on well after the INC and DEC pulses.
        pumped = spacing.pump_charge(t, wave["i(vctrl)"], fb_edge, period, AFTER_FB)
        cycle = (t >= first) & (t <= first + period)
        supply = -spacing.charge(t, wave["i(vdd)"], first, first + period) / period
        return {"vctrl": vctrl, "charge": pumped, "skew": skew, "spacing": errors, "first": first, "fb": fb_edge,
                "vreg": float(np.mean(wave["v(vreg)"][cycle])), "supply": supply}

    def stop_after(self, first_edge):
        return first_edge + (1 + AFTER_FB) * self.period + 0.1e-9

    # Nominal runs

    def thresholds(self):
        """VREFSR and VREFLO of the ladder at the corner."""
        text = "\n".join([
            "* spacing ladder",
            f'.include "{self.env["header"]}"',
            f'.include "{self.env["netlist"]}"',
            f"Vdd vdd 0 {self.vdd:g}",
            "Xladder vreflo vrefsr vrefhi vdd 0 pt_ladder",
            ".control",
            "op",
            "let vrefsr_v = v(vrefsr)",
            "let vreflo_v = v(vreflo)",
            "print vrefsr_v vreflo_v",
            "echo RUN_COMPLETE",
            ".endc",
            ".end",
        ]) + "\n"
        found = spice.values(self.run(text, "ladder", minutes=2))
        if "vrefsr_v" not in found or "vreflo_v" not in found:
            raise ValueError("the ladder run printed no thresholds")
        return found["vrefsr_v"], found["vreflo_v"]

    def pump_guess(self, vctrl, icp):
        """Operating point of bias and idle pump at a VCTRL, the start guess of a cold run."""
        text = "\n".join([
            "* spacing bias and pump",
            f'.include "{self.env["header"]}"',
            f'.include "{self.env["netlist"]}"',
            f"Vdd vdd 0 {self.vdd:g}",
            f"Vctrl vctrl 0 {vctrl:.5f}",
            f"Vicp0 icp0 0 {self.vdd * (icp & 1):g}",
            f"Vicp1 icp1 0 {self.vdd * (icp >> 1 & 1):g}",
            "Xbias vbn vbp vdd 0 pt_bias",
            "Xcp 0 vdd 0 vdd 0 icp0 icp1 vbn vbp vctrl vdd 0 pt_cp",
            ".control",
            "op",
            "print all",
            "echo RUN_COMPLETE",
            ".endc",
            ".end",
        ]) + "\n"
        log = self.run(text, "pump_point", minutes=2)
        found = re.findall(r"(?m)^((?:xbias|xcp)\.[\w.]+|vbn|vbp) = (\S+)$", log)
        if len(found) < 10:
            raise ValueError("the pump operating point printed too few nodes")
        return {node: float(value) for node, value in found}

    def band_step(self, band, vref_sr, state, begin):
        """One band of the staircase at the search threshold, from the end state of the band below it.

        Band 0 starts cold. Every later band starts from every node of the run before, with the clock going on in
        phase and the band switched over 10 ps, so that the runs join into one staircase.
        """
        dwell = (SETTLE, BAND_DWELL, BAND_DWELL, BAND_DWELL + self.period / 2)[band]
        name = f"bands{band}"
        if band == 0:
            wave = self.deck(name, 0, vref_sr, dwell, guess=self.pump_guess(vref_sr, ICP_BY_BAND[0]), snapshot=True,
                             cold=True)
        else:
            ic = {node: value for node, value in state[1].items() if node not in SOURCES}
            wave = self.deck(name, [(0.0, band - 1), (10e-12, band)], vref_sr, dwell, shift=begin, ic=ic,
                             snapshot=True, icp=ICP_BY_BAND[0])
        end_state = spacing.read_state(self.folder / f"{name}.raw", math.inf)
        os.remove(self.folder / f"{name}.raw")
        return wave, end_state

    def nominal(self, band, vctrl, vreg_guess, name):
        """Cold run of the unseeded line at one VCTRL: its figures, and the state to start the seeds from."""
        stop = self.stop_after(SETTLE + GUARD * self.period + self.period)
        wave = self.deck(name, band, vctrl, stop, pden=PDEN_AT, ic={"vreg": vreg_guess},
                         guess=self.pump_guess(vctrl, ICP_BY_BAND[band]), snapshot=True, cold=True)
        figures = self.point(wave, SETTLE + GUARD * self.period, vctrl)
        state = spacing.read_state(self.folder / f"{name}.raw", figures["first"] - GUARD * self.period)
        os.remove(self.folder / f"{name}.raw")
        return figures, state

    # Seeded runs

    def warm(self, name, band, nominal, state, offsets, vctrl, vreg_shift, fb_late=0.0, room=FB_ROOM,
             step=MAX_STEP):
        """Seeded run started from the nominal state, VREG moved by vreg_shift, FB expected fb_late after nominal.

        The run ends room after the charge window of an FB edge that comes fb_late after the nominal one. A run at a
        step longer than MAX_STEP that stops on its time step runs again at MAX_STEP.
        """
        moment, values = state
        ic = {node: value for node, value in values.items() if not free_node(node)}
        ic["vreg"] = values["vreg"] + vreg_shift
        ic.update({"vctrlhi": vctrl, "vctrlsr": vctrl})

        # The pump and bias nodes start from the nominal state as a guess, or the operating point needs gmin stepping
        guess = {node: value for node, value in values.items() if free_node(node) and node not in SOURCES}
        first = nominal["first"] - moment

        # End the run just after the expected charge window, and run again to the full length if FB came later
        stop = nominal["fb"] - moment + AFTER_FB * self.period + fb_late + room
        stop = min(stop, self.stop_after(first))

        def simulate(until, step):
            try:
                return self.deck(name, band, vctrl, until, shift=moment, pden=0.0, offsets=offsets, ic=ic,
                                 guess=guess, step=step), step
            except spice.SimulationError as failure:
                if step == MAX_STEP or "timestep too small" not in str(failure).lower():
                    raise
                print(f"spacing: {name} stopped on its time step at {step * 1e12:g} ps, run again at "
                      f"{MAX_STEP * 1e12:g} ps", flush=True)
            return self.deck(name, band, vctrl, until, shift=moment, pden=0.0, offsets=offsets, ic=ic,
                             guess=guess), MAX_STEP

        wave, step = simulate(stop, step)
        try:
            return self.point(wave, first - GUARD * self.period / 2, vctrl)
        except spacing.ShortRun as short:
            print(f"spacing: {name}: {short}, run again to {self.stop_after(first) * 1e12:.0f} ps", flush=True)
        wave, step = simulate(self.stop_after(first), step)
        return self.point(wave, first - GUARD * self.period / 2, vctrl)



# Parts of a point whose ngspice CPU the bench prints, by the start of a run's name
PARTS = {"bands": "band staircase", "nominal": "nominal search", "seed": "warm runs", "": "operating points"}


def part_of(name):
    """Part of the bench that a run belongs to, the operating points of the cold runs among the operating points."""
    if name.endswith("_op"):
        return PARTS[""]
    return next(part for start, part in PARTS.items() if name.startswith(start))


SOURCES = {"vdd", "vddl", "b0", "b1", "icp0", "icp1", "pden", "cksrc", "vctrl", "0"}

# A 1 Gohm shunt on every node lets the operating point converge at ss_cold, where the PFD's reset flops leave
# nodes that no leakage defines. It moves no charge that a period can see.
SOLVER = ("* solver", ".options method=trap rshunt=1e9 klu")


def cards(ic, guess):
    """.ic and .nodeset lines, six nodes a line."""
    lines = []
    for card, values in ((".ic", ic), (".nodeset", guess)):
        items = [f"v({node})={value:.6f}" for node, value in (values or {}).items()]
        lines += [f"{card} " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]
    return lines


def start_guess(states, vctrl, ic, guess):
    """.nodeset of a cold run's operating point: the state nearest in VCTRL less the nodes held by .ic, then guess.

    Returns guess alone when there is no earlier state.
    """
    if not states:
        return guess
    nearest = states[min(states, key=lambda known: abs(known - vctrl))]
    start = {node: value for node, value in nearest.items() if node not in SOURCES and node not in (ic or {})}
    start.update(guess or {})
    return start


def free_node(node):
    """Nodes left to the operating point of a warm run: sources, bias and the pump's slow nodes."""
    return node in SOURCES or node.startswith(("xcp.", "xbias.")) or node in ("vbn", "vbp")


def seed_lock(bench, band, nominal, state, slope, seed, offsets):
    """Two warm runs of one seed, the second near the lock that the first predicts."""
    follower = offsets.get("xcore.xreg.nf", 0.0) * FOLLOWER_GAIN
    first = bench.warm(f"seed{seed}_band{band}_a", band, nominal, state, offsets, nominal["vctrl"], follower,
                       step=FIRST_STEP)

    # Aim the second run at zero pump charge, but far enough from the first for a clean slope
    move = -first["charge"] / PUMP_GAIN_GUESS
    if abs(move) < MIN_SEPARATION:
        move = math.copysign(MIN_SEPARATION, move)
    target = first["vctrl"] + move / slope
    shift = first["vreg"] - nominal["vreg"] + FOLLOWER_GAIN * (target - nominal["vctrl"])
    late = first["fb"] + state[0] - nominal["fb"] + move * FB_FOLLOW[0 if move < 0 else 1]
    second = bench.warm(f"seed{seed}_band{band}_b", band, nominal, state, offsets, target, shift, late, SECOND_ROOM)
    for label, point in (("a", first), ("b", second)):
        print(f"spacing: seed {seed} run {label} VCTRL {point['vctrl']:.4f} V, D - T {point['skew'] * 1e12:+.2f} ps, "
              f"pump {point['charge'] * 1e15:+.3f} fC, VREG {point['vreg']:.4f} V", flush=True)
    lock = spacing.lock_point([first, second])
    lock["vreg"] = first["vreg"] + lock["weight"] * (second["vreg"] - first["vreg"])
    lock["band"] = band
    return lock


class NominalFailure(RuntimeError):
    """A nominal run failed, so no seed of its band can be started."""


class Staircase:
    """Restored D - T and VREG of each band at the search threshold, from a staircase stepped up from band 0.

    The staircase is run one band at a time and only as far as a band is asked for, so that it stops at the band the
    search starts from. Each band is read at the end of its own dwell, as in one run of the whole staircase.
    """

    def __init__(self, bench, vref_sr):
        self.bench = bench
        self.vref_sr = vref_sr
        self.rows = {}
        self.state = None
        self.end = 0.0
        self.time = np.zeros(0)
        self.ref = np.zeros(0)
        self.fb = np.zeros(0)
        self.vreg = np.zeros(0)

    def row(self, band):
        """(D - T or None, VREG) of a band, running the staircase up to it."""
        if band not in range(4):
            raise ValueError(f"band {band} is not 0 to 3")

        # Step the load up from band 0, because a line stopped by a heavy band may not start again
        while band not in self.rows:
            self.step()
        return self.rows[band]

    def step(self):
        """Run the next band and read its row."""
        bench, band = self.bench, len(self.rows)
        wave, self.state = bench.band_step(band, self.vref_sr, self.state, self.end)

        # Join the run to the staircase so far, dropping its first point, which repeats the last one
        keep = slice(0 if band == 0 else 1, None)
        self.time = np.concatenate([self.time, wave["time"][keep] + self.end])
        self.ref = np.concatenate([self.ref, wave["v(ref)"][keep]])
        self.fb = np.concatenate([self.fb, wave["v(fb)"][keep]])
        self.vreg = np.concatenate([self.vreg, wave["v(vreg)"][keep]])
        self.end = float(self.time[-1])

        skew, vreg = spacing.band_row(self.time, self.ref, self.fb, self.vreg, self.end, bench.period, bench.vdd / 2)
        self.rows[band] = (skew, vreg)
        if skew is None:
            print(f"spacing: band {band} passes no FB edge at VCTRL {self.vref_sr:.4f} V", flush=True)
        else:
            print(f"spacing: band {band} at VCTRL {self.vref_sr:.4f} V, D - T {skew * 1e12:+.1f} ps, "
                  f"VREG {vreg:.4f} V", flush=True)


class Search:
    """Thresholds, band delays at the search threshold and nominal lock points of one corner and frequency."""

    def __init__(self, bench):
        self.bench = bench
        self.vref_sr, self.vref_lo = bench.thresholds()
        print(f"spacing: VREFSR {self.vref_sr:.4f} V, VREFLO {self.vref_lo:.4f} V", flush=True)
        self.staircase = Staircase(bench, self.vref_sr)
        self.start_band = next((band for band in range(3) if self.staircase.row(band)[0] is None
                                or self.staircase.row(band)[0] >= 0), 3)
        self.nominals = {}

    def nominal(self, band):
        """Nominal run near the lock of a band, its state and the slope of D - T against VCTRL."""
        if band not in self.nominals:
            try:
                self.nominals[band] = self.nominal_runs(band)
            except (spice.SimulationError, ValueError) as failure:
                raise NominalFailure(f"nominal run of band {band}: {failure}") from failure
        return self.nominals[band]

    def nominal_runs(self, band):
        """Cold runs moved toward the lock of a band until the pump charge is small."""
        bench, period = self.bench, self.bench.period
        skew, vreg = self.staircase.row(band)
        vh = bench.vdd - VH_MARGIN

        # A band that stops at the search threshold is started from VH, where the line runs
        if skew is None:
            points = []
            guess = vh
        else:
            points = [(self.vref_sr, skew)]
            guess = self.vref_sr + math.log1p(skew / period) / S_GUESS
            guess = float(np.clip(guess, self.vref_sr - LOCK_REACH, vh))
        vreg_guess = vreg + (guess - self.vref_sr) * FOLLOWER_GAIN

        # Move the cold run to the lock until the pump charge is small, so the seeds start near their own lock
        for attempt in range(NOMINAL_TRIES):
            figures, state = bench.nominal(band, guess, vreg_guess, f"nominal_band{band}_{attempt}")
            points.append((guess, figures["skew"]))
            (v0, e0), (v1, e1) = points[-2:] if len(points) > 1 else ((0.0, 0.0), (1.0, 1.0))
            slope = (e1 - e0) / (v1 - v0) if len(points) > 1 and abs(v1 - v0) > 2e-3 else -S_GUESS * period
            print(f"spacing: nominal band {band} at VCTRL {guess:.4f} V, D - T {figures['skew'] * 1e12:+.2f} ps, "
                  f"pump {figures['charge'] * 1e15:+.3f} fC, VREG {figures['vreg']:.4f} V, slope "
                  f"{slope * 1e9:.2f} ns/V, supply {figures['supply'] * 1e6:.1f} uA", flush=True)
            move = -figures["charge"] / PUMP_GAIN_GUESS
            if abs(move) < NOMINAL_CLOSE:
                break
            target = float(np.clip(guess + move / slope, self.vref_sr - LOCK_REACH, vh))
            vreg_guess = figures["vreg"] + (target - guess) * FOLLOWER_GAIN
            guess = target
        return figures, state, slope

    def seed(self, seed, groups):
        """Lock of one seed in the band that the search accepts for it."""
        offsets = spacing.draw_offsets(self.bench.devices, seed, groups)
        band = self.start_band
        tried = set()
        while True:
            figures, state, slope = self.nominal(band)
            lock = seed_lock(self.bench, band, figures, state, slope, seed, offsets)
            tried.add(band)
            accepted = spacing.band_accepted(band, lock["vctrl"], lock["vreg"], self.vref_sr, self.vref_lo)
            if not accepted and band < 3:
                band += 1
                continue
            if not accepted:
                raise ValueError(f"seed {seed} locks band 3 at VREG {lock['vreg']:.4f} V, below VREFLO")

            # A seed whose lock sits higher than nominal may be accepted one band lower
            if band > 0 and band - 1 not in tried:
                moved = lock["vctrl"] - (figures["vctrl"] - figures["skew"] / slope)
                below = self.staircase.row(band - 1)[0]
                if below is None or self.vref_sr - below / slope + moved >= self.vref_sr - 3e-3:
                    band -= 1
                    continue
            return lock


def cpu_since(started):
    ended = os.times()
    return (ended.user + ended.system + ended.children_user + ended.children_system
            - started.user - started.system - started.children_user - started.children_system)


def summary(results):
    """Worst spacing error with its seed and spacing, worst static error with its seed, pooled sigma and mean."""
    worst, seed, index = spacing.worst_spacing({seed: lock["spacing"] for seed, lock in results.items()})
    static, static_seed, static_value = spacing.worst_static({seed: lock["skew"] for seed, lock in results.items()})
    pooled = np.concatenate([lock["spacing"] for lock in results.values()])
    return {"worst": worst, "seed": seed, "index": index, "sigma": float(np.std(pooled)),
            "mean": float(np.mean(pooled)), "count": pooled.size, "static": static, "static_seed": static_seed,
            "static_value": static_value, "static_sigma": float(np.std([lock["skew"] for lock in results.values()]))}


def lock_seeds(search, seeds, groups):
    """Lock of every seed, going on past a seed that fails; returns the locks and the failures, each by seed."""
    results, failed = {}, {}
    for seed in seeds:
        try:
            lock = search.seed(seed, groups)
        except (spice.SimulationError, ValueError) as failure:
            failed[seed] = str(failure)
            print(f"spacing: seed {seed} failed, {failure}", flush=True)
            continue
        results[seed] = lock
        print(f"spacing: seed {seed} band {lock['band']} VCTRL {lock['vctrl']:.4f} V VREG {lock['vreg']:.4f} V "
              f"static {lock['skew'] * 1e12:+.2f} ps, errors "
              f"{' '.join(f'{e * 1e12:+.2f}' for e in lock['spacing'])} ps", flush=True)
    return results, failed


NAMES = ("P0-P1", "P1-P2", "P2-P3", "P3-P4", "P4-P5", "P5-P6", "P6-P7", "P7-P0")


def main():
    args = options()
    env = environment(args)
    groups = tuple(group for group in args.groups.split(",") if group)
    seeds = SEEDS[:args.seeds]
    started = os.times()
    bench = Bench(env, groups)
    print(f"spacing: corner {env['corner']}, {env['fin'] / 1e9:.2f} GHz, {len(seeds)} seeds, groups "
          f"{', '.join(groups) or 'none'}, {len(bench.devices)} devices", flush=True)
    search = Search(bench)

    # Every seed at its lock point in the band that the search accepts
    results, failed = lock_seeds(search, seeds, groups)

    # Figures of the seeds that locked
    for seed, reason in failed.items():
        print(f"note: seed {seed} failed and is left out of every figure: {reason}")
    if not results:
        raise ValueError(f"every one of the {len(seeds)} seeds failed")
    figures = summary(results)
    worst_seed, index = figures["seed"], figures["index"]
    vctrls = [lock["vctrl"] for lock in results.values()]
    vregs = [lock["vreg"] for lock in results.values()]
    skews = [lock["skew"] for lock in results.values()]
    bands = sorted({lock["band"] for lock in results.values()})
    supply = search.nominal(search.start_band)[0]["supply"]
    cpu = cpu_since(started)
    print(f"note: spacing sigma {figures['sigma'] * 1e12:.2f} ps, mean {figures['mean'] * 1e12:+.2f} ps over "
          f"{figures['count']} spacings")
    print(f"note: worst seed {worst_seed}, {NAMES[index]} {results[worst_seed]['spacing'][index] * 1e12:+.2f} ps")
    print(f"note: worst static error at seed {figures['static_seed']}, {figures['static_value'] * 1e12:+.2f} ps")
    print(f"note: band {', '.join(map(str, bands))}, lock VCTRL {min(vctrls):.4f} to {max(vctrls):.4f} V, "
          f"VREG {min(vregs):.4f} to {max(vregs):.4f} V, restored D - T at lock {min(skews) * 1e12:+.2f} to "
          f"{max(skews) * 1e12:+.2f} ps (sigma {figures['static_sigma'] * 1e12:.2f} ps)")
    print(f"note: analog supply current {supply * 1e6:.1f} uA at the nominal lock point of band {search.start_band}")
    print(f"note: each seed's first warm run at a {FIRST_STEP * 1e12:g} ps step, its second and every other run at "
          f"{MAX_STEP * 1e12:g} ps")
    python = cpu - sum(bench.spent.values())
    print("note: cpu of the " + ", the ".join(f"{part} {seconds:.1f} s" for part, seconds in bench.spent.items())
          + f", the bench itself {python:.1f} s")
    print(f"note: cpu {cpu:.0f} s")
    print(f"error_ps = {figures['worst'] * 1e12:.4g}")
    print(f"static_error_ps = {figures['static'] * 1e12:.4g}")
    print(f"samples = {len(results)}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, NominalFailure) as failure:
        print(f"spacing: failed, {failure}", file=sys.stderr)
        sys.exit(1)
