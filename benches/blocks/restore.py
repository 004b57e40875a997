"""Restorer delay t_r and REF-to-FB skew"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, figures, spice  # noqa: E402

SOURCE_OHMS = 50
EDGE = 25e-12
CYCLES = 6
POINTS = [(3.2e9, 0.28), (3.2e9, 0.45), (2.4e9, 0.28), (2.4e9, 0.45)]


def chain(prefix, ckp, ckn, vreg):
    # Lead-in stages, the timed stage and its own next stage, band 0
    return f"""X{prefix}l1 {ckp} {ckn} {prefix}l1p {prefix}l1n 0 0 {vreg} 0 pt_stage
X{prefix}l2 {prefix}l1p {prefix}l1n {prefix}l2p {prefix}l2n 0 0 {vreg} 0 pt_stage
X{prefix}d0 {prefix}l2p {prefix}l2n {prefix}p {prefix}n 0 0 {vreg} 0 pt_stage
X{prefix}d1 {prefix}p {prefix}n {prefix}q {prefix}qn 0 0 {vreg} 0 pt_stage
X{prefix}tb {prefix}p {prefix}n {prefix}ph {prefix}nh {vreg} 0 pt_tapbuf
C{prefix}ph {prefix}ph 0 {{1f*wire}}
C{prefix}nh {prefix}nh 0 {{1f*wire}}
X{prefix}sr {prefix}p {prefix}n vdd {prefix}s {prefix}sb vdd 0 pt_sampler
"""


def clock(name, node, vdd, period, delay, invert):
    low, high = (vdd, 0) if invert else (0, vdd)
    width = period / 2 - EDGE
    return (f"V{name} {name}s 0 pulse({low} {high} {delay:.4g} {EDGE} {EDGE} {width:.4g} {period:.4g})\n"
            f"R{name} {name}s {name}i {SOURCE_OHMS}\n"
            f"X{name} 0 vdd {name}i {node} INVx2_ASAP7_75t_SL\n")


def restorer(name, tap, out, outck, data):
    # One restorer with three sampler clocks
    samplers = "".join(f"X{name}s{k} {data}p {data}n {outck} {name}q{k} {name}qb{k} vdd 0 pt_sampler\n"
                       f"X{name}l{k} 0 vdd {name}q{k} {name}y{k} INVx1_ASAP7_75t_SL\n" for k in range(3))
    return f"X{name} {tap}p {tap}n {out} {outck} vdd 0 pt_restore\n" + samplers


def deck(head, include, vdd, f_clock, vreg):
    period = 1 / f_clock
    stop = 100e-12 + CYCLES * period
    parts = [f"restorer t_r at {f_clock / 1e9:g} GHz, VREG {vreg} V", head, include,
             "Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg}",
             clock("ckp", "ckp", vdd, period, 100e-12, False),
             clock("ckn", "ckn", vdd, period, 100e-12, True),
             clock("dkp", "dkp", vdd, 2 * period, 100e-12 + period / 2, False),
             clock("dkn", "dkn", vdd, 2 * period, 100e-12 + period / 2, True),
             chain("r", "ckp", "ckn", "vreg"), chain("f", "ckp", "ckn", "vreg"),
             chain("d", "dkp", "dkn", "vreg"),
             restorer("xref", "r", "ref", "rck", "d"), restorer("xfb", "f", "fb", "fck", "d"),
             "Xpfd ref fb vdd inc incb dec decb vdd 0 pt_pfd",
             ".options method=trap",
             f".tran 1p {stop:.4g} 0 1p",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata restore.dat v(rp) v(rn) v(rck) v(xrefq0) v(xrefqb0) v(ref) v(fb)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(parts)


def timing(data, vdd, period):
    return figures.restorer_timing(data["time"], data["v(rp)"], data["v(rn)"], data["v(rck)"], data["v(xrefq0)"],
                                   data["v(xrefqb0)"], data["v(ref)"], data["v(fb)"], vdd, period)


def main():
    args = blocks.arguments("restorer delay and skew")
    head, vdd = blocks.header(args.corner)
    include = (blocks.cells("pt_stage", "pt_tapbuf", "pt_restore", "pt_sampler", "pt_pfd")
               + blocks.kit_cells("INVx1_ASAP7_75t_SL", "INVx2_ASAP7_75t_SL"))
    worst_delay, worst_skew = 0.0, 0.0
    for f_clock, vreg in POINTS:
        name = f"restore_{f_clock / 1e9:g}g_{vreg * 1000:.0f}mv"
        print(f"{args.corner}: {f_clock / 1e9:g} GHz, VREG {vreg} V", flush=True)
        folder = f"{args.dir}/{name}"
        blocks.run_or_exit(deck(head, include, vdd, f_clock, vreg), folder, name)
        try:
            delay, skew = timing(spice.read_wrdata(f"{folder}/restore.dat"), vdd, 1 / f_clock)
        except ValueError as failure:
            print(f"FAILED {name}: {failure}", flush=True)
            raise SystemExit(1)
        print(f"  t_r {delay * 1e12:.1f} ps, FB minus REF {skew * 1e12:.2f} ps", flush=True)
        worst_delay = max(worst_delay, delay)
        worst_skew = max(worst_skew, skew, key=abs)
    print(f"restore_delay_ps = {worst_delay * 1e12:.2f}")
    print(f"restore_skew_ps = {worst_skew * 1e12:.3f}")


if __name__ == "__main__":
    main()
