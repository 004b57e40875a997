"""pt_cp pump currents over the control window"""

import argparse
import sys

import numpy as np

from blocklib import CORNERS, cells, header, run_deck, workdir

VL = 0.40
MARGIN_TOP = 0.060


def deck(corner, code, inc, dec):
    vdd = CORNERS[corner]["vdd"]
    return f"""pt_cp dc currents
{header(corner)}
{cells('pt_bias', 'pt_cp')}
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
wrdata cp_{corner}_{code}_{inc}{dec}.txt i(Vc)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--code", action="append", type=int, choices=range(4))
    args = parser.parse_args()
    folder = workdir("cp")
    print("corner   ICP  I_up(mid)  I_dn(mid)  worst mismatch in window (at VCTRL)")
    worst_all = 0.0
    for corner in args.corner or ["tt", "ss_cold", "ff_hot"]:
        vdd = CORNERS[corner]["vdd"]
        for code in args.code if args.code is not None else range(4):
            curves = {}
            for name, inc, dec in (("up", 1, 0), ("dn", 0, 1)):
                _, d = run_deck(folder, f"cp_{corner}_{code}_{inc}{dec}", deck(corner, code, inc, dec),
                                f"cp_{corner}_{code}_{inc}{dec}.txt")
                curves[name] = (d[:, 0], np.abs(d[:, 1]))
            v, up = curves["up"]
            dn = np.interp(v, *curves["dn"])
            window = (v >= VL - 1e-9) & (v <= vdd - MARGIN_TOP + 1e-9)
            mismatch = (up - dn) / (0.5 * (up + dn))
            k = np.argmax(np.abs(mismatch[window]))
            mid = np.argmin(np.abs(v - 0.5 * (VL + vdd - MARGIN_TOP)))
            worst_all = max(worst_all, abs(mismatch[window][k]))
            print(f"{corner:8s} {code:02b}   {up[mid]*1e6:6.2f}uA   {dn[mid]*1e6:6.2f}uA   "
                  f"{100*mismatch[window][k]:+.2f}% ({v[window][k]:.3f} V)", flush=True)
            if up[window].min() < 0.5 * up[mid] or dn[window].min() < 0.5 * dn[mid]:
                print(f"{corner} {code:02b}: current collapses inside the window")
                sys.exit(1)
    print(f"worst up/down mismatch in the window: {100*worst_all:.2f} %")


if __name__ == "__main__":
    main()
