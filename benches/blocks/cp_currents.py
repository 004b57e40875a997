"""pt_cp pump currents over the control window"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, figures, spice  # noqa: E402

VL = 0.40
MARGIN_TOP = 0.060


def deck(corner, code, inc, dec):
    head, vdd = blocks.header(corner)
    return f"""pt_cp dc currents
{head}
{blocks.cells('pt_bias', 'pt_cp')}
Vdd vdd 0 {{vdd}}
Xbias vbn vbp vdd 0 pt_bias
Vinc inc 0 {vdd * inc}
Vincb incb 0 {vdd * (1 - inc)}
Vdec dec 0 {vdd * dec}
Vdecb decb 0 {vdd * (1 - dec)}
Vpre pre 0 0
Vicp0 icp0 0 {vdd * (code & 1)}
Vicp1 icp1 0 {vdd * (code >> 1)}
Xcp inc incb dec decb pre icp0 icp1 vbn vbp vctrl vdd 0 pt_cp

* regulator follower gate
Nfol vdd vctrl vreg 0 nmos_slvt l=20n nfin=300
Nbl1 vreg vbn bl 0 nmos_lvt l=20n nfin=40
Nbl2 bl vbn 0 0 nmos_lvt l=20n nfin=40

* control voltage forced for the measurement
.options itl1=1000 itl6=100
Vc vctrl 0 0.5
.control
dc Vc {VL - 0.05} {vdd - MARGIN_TOP + 0.0001} 0.005
set wr_singlescale
set wr_vecnames
wrdata cp_{corner}_{code}_{inc}{dec}.txt i(Vc)
echo RUN_COMPLETE
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(blocks.corners()))
    parser.add_argument("--code", action="append", type=int, choices=range(4))
    args = parser.parse_args()
    folder = blocks.scratch("cp")
    print("corner   ICP  I_up(mid)  I_dn(mid)  worst mismatch in window (at VCTRL)")
    worst_all = 0.0
    for corner in args.corner or ["tt", "ss_cold", "ff_hot"]:
        vdd = blocks.corner(corner)["vdd"]
        for code in args.code if args.code is not None else range(4):
            curves = {}
            for name, inc, dec in (("up", 1, 0), ("dn", 0, 1)):
                run = f"cp_{corner}_{code}_{inc}{dec}"
                try:
                    _, wave = blocks.simulate(deck(corner, code, inc, dec), folder, run)
                except (spice.SimulationError, ValueError) as failure:
                    print(f"{corner} {code:02b}: {failure}")
                    sys.exit(1)
                sweep, current = wave.values()
                curves[name] = (sweep, current)
            found = figures.current_mismatch(*curves["up"], *curves["dn"], VL, vdd - MARGIN_TOP)
            worst_all = max(worst_all, abs(found["mismatch"]))
            print(f"{corner:8s} {code:02b}   {found['up']*1e6:6.2f}uA   {found['down']*1e6:6.2f}uA   "
                  f"{100*found['mismatch']:+.2f}% ({found['at']:.3f} V)", flush=True)
            if found["collapsed"]:
                print(f"{corner} {code:02b}: current collapses inside the window")
                sys.exit(1)
    print(f"worst up/down mismatch in the window: {100*worst_all:.2f} %")


if __name__ == "__main__":
    main()
