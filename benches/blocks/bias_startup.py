"""pt_bias start-up and unit currents"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, measure, spice  # noqa: E402

RAMPS_NS = (10.0, 1000.0)


def deck(corner, ramp_ns):
    stop_ns = 2 + ramp_ns + 30
    return f"""pt_bias supply ramp
{blocks.header(corner)[0]}
{blocks.cells('pt_bias')}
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
set wr_singlescale
set wr_vecnames
wrdata bias_{corner}.txt v(vdd) v(vbn) v(vbp) i(Vn) i(Vp) i(Vdd)
echo RUN_COMPLETE
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(blocks.corners()))
    args = parser.parse_args()
    folder = blocks.scratch("bias")
    failed = False
    print("corner   ramp    start   unit sink  unit source  VBN     VBP     own supply")
    for corner in args.corner or ["tt", "ss_cold", "ff_hot"]:
        for ramp in RAMPS_NS:
            stop = (2 + ramp + 30) * 1e-9
            try:
                _, wave = blocks.simulate(deck(corner, ramp), folder, f"bias_{corner}", stop=stop)
            except (spice.SimulationError, ValueError) as failure:
                print(f"{corner}: {failure}", flush=True)
                sys.exit(1)
            sink, source = -wave["i(vn)"][-1], wave["i(vp)"][-1]
            supply = -wave["i(vdd)"][-1] - source
            vbn, vbp = wave["v(vbn)"], wave["v(vbp)"]

            # Start-up is the time from the end of the ramp until VBN stays within 1 % of its final value
            start_ns = measure.settling_time(wave["time"], vbn, (2 + ramp) * 1e-9, 0.01) * 1e9
            ok = 2.5e-6 < sink < 6e-6 and 2.5e-6 < source < 6e-6
            failed |= not ok
            print(f"{corner:8s} {ramp:5.0f}ns {start_ns:6.2f}ns {sink*1e6:7.2f}uA  {source*1e6:7.2f}uA   "
                  f"{vbn[-1]:.3f}V  {vbp[-1]:.3f}V  {supply*1e6:5.1f}uA  {'ok' if ok else 'NOT STARTED'}",
                  flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
