"""pt_cp leakage on VCTRL and preset pull-up"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, measure, spice  # noqa: E402

SETTLE_NS = 3.0
HOLD_NS = 10.0


def deck(corner, name, vctrl, preset_ns, stop_ns, seed, period_ps=350.0):
    head, vdd = blocks.header(corner)
    return f"""pt_cp idle
{head}
{blocks.kit_cells('INVx2_ASAP7_75t_SL')}
{blocks.cells('pt_bias', 'pt_cp', 'pt_pfd')}
Vdd vdd 0 {{vdd}}
Xbias vbn vbp vdd 0 pt_bias

* clocks keep running while PDEN is low
Vref refs 0 pulse(0 {vdd} 100p 16p 16p {period_ps / 2 - 16}p {period_ps}p)
Vfb fbs 0 pulse(0 {vdd} 200p 16p 16p {period_ps / 2 - 16}p {period_ps}p)
Xref1 0 vdd refs ref1 INVx2_ASAP7_75t_SL
Xref2 0 vdd ref1 ref INVx2_ASAP7_75t_SL
Xfb1 0 vdd fbs fb1 INVx2_ASAP7_75t_SL
Xfb2 0 vdd fb1 fb INVx2_ASAP7_75t_SL

Vpden pden 0 0
Vpreset preset 0 pwl(0 0 {preset_ns}n 0 {preset_ns + 0.02}n {{vdd}})
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 0
Xpfd ref fb pden inc incb dec decb vdd 0 pt_pfd
Xcp inc incb dec decb preset icp0 icp1 vbn vbp vctrl vdd 0 pt_cp

* regulator follower and bleeder
Nfol vdd vctrl vreg 0 nmos_slvt l=20n nfin=300
Nbl1 vreg vbn bl 0 nmos_lvt l=20n nfin=40
Nbl2 bl vbn 0 0 nmos_lvt l=20n nfin=40
Creg vreg 0 {{2p*cspread}}

.ic v(vctrl)={vctrl} v(xcp.vidle)={vctrl} v(xcp.rep)={vctrl}
{seed}.options method=trap reltol=1e-4 itl1=1000 itl6=100 rshunt=1e11
.tran 1p {stop_ns}n 0 0.93p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vctrl)
echo RUN_COMPLETE
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(blocks.corners()))
    args = parser.parse_args()
    folder = blocks.scratch("leak")
    failed = False
    for corner in args.corner or ["ff_hot"]:
        k = blocks.corner(corner)
        vdd, cloop = k["vdd"], 1e-12 * k["cspread"]
        top = vdd - 0.060
        try:
            seed = blocks.bias_nodeset(folder, corner)

            # Measure the drift with the pump idle and PRESET low
            for vctrl in (0.40, 0.45, top):
                stop = SETTLE_NS + HOLD_NS
                _, wave = blocks.simulate(deck(corner, "leak", vctrl, 1e3, stop, seed), folder, "leak", stop=stop * 1e-9)
                slope = measure.drift_rate(wave["time"], wave["v(vctrl)"], SETTLE_NS * 1e-9)
                current = slope * cloop
                print(f"{corner}: VCTRL {vctrl:.3f} V idle, drift {slope * 1e-3:+.2f} mV/us, "
                      f"net current {current * 1e9:+.2f} nA into C_loop", flush=True)

            # Preset from the bottom of the window, to be done within 4 cycles at 2.4 GHz
            _, wave = blocks.simulate(deck(corner, "preset", 0.40, 0.5, 3.0, seed), folder, "preset", stop=3.0e-9)
        except (spice.SimulationError, ValueError) as failure:
            print(f"{corner}: {failure}", flush=True)
            sys.exit(1)
        v = wave["v(vctrl)"]
        try:
            reach = measure.first_crossing(wave["time"], v, top, "rise")
        except ValueError:
            print(f"{corner}: preset never lifts VCTRL above {top:.3f} V")
            failed = True
            continue
        took = (reach - 0.5e-9) * 1e9
        print(f"{corner}: preset lifts VCTRL from 0.400 V to {top:.3f} V in {took:.2f} ns "
              f"(4 cycles at 2.4 GHz are 1.67 ns), final {v[-1]:.3f} V", flush=True)
        failed |= took > 1.67
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
