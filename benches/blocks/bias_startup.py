"""pt_bias start-up and unit currents"""

import argparse
import sys

import numpy as np

from blocklib import CORNERS, cells, header, run_deck, workdir

RAMPS_NS = (10.0, 1000.0)


def deck(corner, ramp_ns):
    stop_ns = 2 + ramp_ns + 30
    return f"""pt_bias supply ramp
{header(corner)}
{cells('pt_bias')}
Vdd vdd 0 pwl(0 0 2n 0 {2 + ramp_ns}n {{vdd}})
Xbias vbn vbp vdd 0 pt_bias

* unit sink and unit source as loads
Nn1 dn vbn n1 0 nmos_lvt l=20n nfin=2
Nn2 n1 vbn 0 0 nmos_lvt l=20n nfin=2
Vn dn0 0 0.35
Rn dn0 dn 1
Np1 dp vbp p1 vdd pmos_lvt l=20n nfin=2
Np2 p1 vbp vdd vdd pmos_lvt l=20n nfin=2
Vp dp 0 0.35

.options method=trap reltol=1e-4
.tran 10p {stop_ns}n
.control
run
wrdata bias_{corner}.txt v(vdd) v(vbn) v(vbp) i(Vn) i(Vp) i(Vdd)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    folder = workdir("bias")
    failed = False
    print("corner   ramp    start   unit sink  unit source  VBN     VBP     own supply")
    for corner in args.corner or ["tt", "ss_cold", "ff_hot"]:
        for ramp in RAMPS_NS:
            stop = (2 + ramp + 30) * 1e-9
            _, d = run_deck(folder, f"bias_{corner}", deck(corner, ramp), f"bias_{corner}.txt", stop)
            t, vdd, vbn, vbp = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
            sink, source = -d[-1, 7], d[-1, 9]
            supply = -d[-1, 11] - source

            # Start-up is the time from the end of the ramp until VBN is within 1 % of its final value
            settled = np.abs(vbn - vbn[-1]) < 0.01 * vbn[-1]
            end_ramp = (2 + ramp) * 1e-9
            late = np.where(~settled & (t > end_ramp))[0]
            start_ns = ((t[late[-1]] if len(late) else end_ramp) - end_ramp) * 1e9
            ok = 2.5e-6 < sink < 6e-6 and 2.5e-6 < source < 6e-6
            failed |= not ok
            print(f"{corner:8s} {ramp:5.0f}ns {start_ns:6.2f}ns {sink*1e6:7.2f}uA  {source*1e6:7.2f}uA   "
                  f"{vbn[-1]:.3f}V  {vbp[-1]:.3f}V  {supply*1e6:5.1f}uA  {'ok' if ok else 'NOT STARTED'}",
                  flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
