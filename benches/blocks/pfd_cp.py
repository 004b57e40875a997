"""pt_pfd into pt_cp, overlap, static offset, blind time and arming"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, figures, measure, spice  # noqa: E402

ENABLE_PS = 3000
EDGE_PS = 16
CYCLES = 24
SKIP = 1


def clock(vdd, first_ps, period_ps, count):
    points = ["0 0"]
    for i in range(count):
        t = first_ps + i * period_ps
        points += [f"{t - EDGE_PS / 2}p 0", f"{t + EDGE_PS / 2}p {vdd}",
                   f"{t + period_ps / 2 - EDGE_PS / 2}p {vdd}", f"{t + period_ps / 2 + EDGE_PS / 2}p 0"]
    return " ".join(points)


def deck(corner, name, period_ps, ref_ps, fb_ps, count, vctrl, seed, code=1):
    head, vdd = blocks.header(corner)
    stop_ps = float(np.ceil(max(ref_ps, fb_ps) + count * period_ps + 200))
    return f"""pt_pfd and pt_cp
{head}
{blocks.kit_cells('INVx2_ASAP7_75t_SL')}
{blocks.cells('pt_bias', 'pt_cp', 'pt_pfd')}
Vdd vdd 0 {{vdd}}
Xbias vbn vbp vdd 0 pt_bias

* clocks with kit inverter drive
Vref refs 0 pwl({clock(vdd, ref_ps, period_ps, count)})
Vfb fbs 0 pwl({clock(vdd, fb_ps, period_ps, count)})
Xref1 0 vdd refs ref1 INVx2_ASAP7_75t_SL
Xref2 0 vdd ref1 ref INVx2_ASAP7_75t_SL
Xfb1 0 vdd fbs fb1 INVx2_ASAP7_75t_SL
Xfb2 0 vdd fb1 fb INVx2_ASAP7_75t_SL

* controls
Vpden pden 0 pwl(0 0 {ENABLE_PS}p 0 {ENABLE_PS + 20}p {{vdd}})
Vpreset preset 0 0
Vicp0 icp0 0 {vdd * (code & 1)}
Vicp1 icp1 0 {vdd * (code >> 1)}

Xpfd ref fb pden inc incb dec decb vdd 0 pt_pfd
Xcp inc incb dec decb preset icp0 icp1 vbn vbp vctrl vdd 0 pt_cp

* regulator follower and bleeder
Nfol vdd vctrl vreg 0 nmos_slvt l=20n nfin=300
Nbl1 vreg vbn bl 0 nmos_lvt l=20n nfin=40
Nbl2 bl vbn 0 0 nmos_lvt l=20n nfin=40
Creg vreg 0 {{2p*cspread}}

.ic v(vctrl)={vctrl} v(xcp.vidle)={vctrl} v(xcp.rep)={vctrl}
{seed}.options method=trap reltol=1e-4 itl1=1000 itl6=100 rshunt=1e11
.tran 0.5p {stop_ps}p 0 0.47p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vctrl) v(inc) v(dec) v(ref) v(fb)
echo RUN_COMPLETE
.endc
.end
""", stop_ps * 1e-12


SEEDS = {}


def simulate(folder, corner, name, period_ps, ref_ps, fb_ps, count, vctrl):
    if corner not in SEEDS:
        SEEDS[corner] = blocks.bias_nodeset(folder, corner)
    text, stop = deck(corner, name, period_ps, ref_ps, fb_ps, count, vctrl, SEEDS[corner])
    _, wave = blocks.simulate(text, folder, name, stop=stop)
    return wave["time"], {n: wave[f"v({n})"] for n in ("vctrl", "inc", "dec", "ref", "fb")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(blocks.corners()))
    parser.add_argument("--fin-ghz", type=float, default=3.2)
    parser.add_argument("--vctrl", type=float, default=0.50)
    parser.add_argument("--offsets", default="-2,-1,-0.5,0,0.5,1,2", help="FB lag after REF, ps")
    args = parser.parse_args()
    folder = blocks.scratch("pfd")
    corner, vdd = args.corner, blocks.corner(args.corner)["vdd"]
    cloop = 1e-12 * blocks.corner(corner)["cspread"]
    period = 1000.0 / args.fin_ghz
    first = ENABLE_PS + 200
    print(f"pt_pfd + pt_cp at {corner}, {args.fin_ghz} GHz, VCTRL {args.vctrl} V")

    # net charge against phase offset
    offsets = [float(x) for x in args.offsets.split(",")]
    charges = []
    for dt in offsets:
        t, v = simulate(folder, corner, "pfd_offset", period, first, first + dt, CYCLES, args.vctrl)
        q = figures.charge_per_cycle(t, v["vctrl"], first * 1e-12, period * 1e-12, CYCLES, SKIP) * cloop
        charges.append(q)
        inc = measure.pulse_widths(t, v["inc"], vdd / 2, first * 1e-12)[SKIP:]
        dec = measure.pulse_widths(t, v["dec"], vdd / 2, first * 1e-12)[SKIP:]
        both = measure.both_high_time(t, v["inc"], v["dec"], vdd / 2, (first + SKIP * period) * 1e-12)
        overlap = both / (CYCLES - SKIP)
        line = (f"FB lag {dt:+5.2f} ps: net charge {q * 1e18:+7.1f} aC a cycle, INC {np.mean(inc) * 1e12:.1f} ps, "
                f"DEC {np.mean(dec) * 1e12:.1f} ps, overlap {overlap * 1e12:.1f} ps")
        print(line, flush=True)
    offsets, charges = np.array(offsets), np.array(charges)
    try:
        zero = figures.zero_charge_offset(offsets, charges)
    except ValueError as failure:
        print(failure)
        sys.exit(1)
    gain = figures.charge_gain(offsets, charges)
    print(f"zero net charge at FB lag {zero:+.2f} ps (static phase offset of PFD and pump)")
    print(f"gain {gain * 1e18:.1f} aC/ps over the sweep")
    near = np.abs(offsets) <= 0.5 + 1e-9
    if near.sum() >= 2:
        gain_near = figures.charge_gain(offsets, charges, within=0.5)
        print(f"gain {gain_near * 1e18:.1f} aC/ps within 0.5 ps, {gain_near / gain:.2f} of the whole sweep "
              f"(a dead zone would pull it well below 1)")

    # arming from a preset delay shorter than one period
    lag = 0.65 * period
    t, v = simulate(folder, corner, "pfd_arm", period, first, first + lag, 6, args.vctrl)
    inc = [round(float(w) * 1e12, 1) for w in measure.pulse_widths(t, v["inc"], vdd / 2)]
    dec = [round(float(w) * 1e12, 1) for w in measure.pulse_widths(t, v["dec"], vdd / 2)]
    expect = period - lag
    print(f"arming, FB lags REF by {lag:.0f} ps: DEC widths {dec[:4]} ps (expected near {expect:.0f} plus overlap), "
          f"INC widths {inc[:4]} ps")
    if not figures.arming_ok(dec, inc, expect):
        print("arming failed: the PFD did not pair each FB edge with the next REF edge")
        sys.exit(1)

    # blind time, REF leads the next FB edge by a shrinking gap
    blind, taken = None, None
    for gap in (60, 40, 30, 20, 10):
        t, v = simulate(folder, corner, "pfd_blind", period, first + period - gap, first, 8, args.vctrl)
        dec_pulses, fb_edges, caught = figures.edges_taken(measure.pulses(t, v["fb"], vdd / 2),
                                                           measure.pulses(t, v["dec"], vdd / 2),
                                                           first * 1e-12, 0.5 * (period - gap) * 1e-12)
        print(f"REF {gap} ps before FB: {dec_pulses} long DEC pulses for {fb_edges} FB edges, "
              f"{'every edge taken' if caught else 'edges lost'}", flush=True)
        if not caught:
            blind = gap
            break
        taken = gap
    if taken is None:
        print("blind time: above 60 ps")
        sys.exit(1)
    print(f"blind time: {'below 10 ps' if blind is None else f'between {blind} and {taken} ps'}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"FAILED {failure}", flush=True)
        sys.exit(1)
