"""Divider bench: pt_inbuf and pt_div8 at the input frequency"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path("python").resolve()))

from parade_tap import blocks, measure, spice  # noqa: E402

FLOP = "DFFHQNx1_ASAP7_75t_SL"
FLOPS = 4
# One output period settles the divider: at the six points the ratio read after one was the same as after two,
# and the planted third-stage fault still read 4 (doc/attempts/bench_cpu.md, "Cuts after the project's CI at 224
# core-minutes")
SETTLE_PERIODS = 1
OUTPUT_PERIODS = 3
STEADY = 0.01

# A 2 ps cap counts the same edges as 1 ps, for half the CPU
MAX_STEP = 2e-12


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"divider: {name} is not set, run this bench through signoff")
    return value


def deck_text(header, netlist, fin_ghz):
    period = 1e-9 / fin_ghz
    stop = (SETTLE_PERIODS + OUTPUT_PERIODS + 0.5) * 8 * period + 0.2e-9
    flops = "\n".join(
        f"Xflop{k} VSS VDD CLKDIV VSS QN{k} {FLOP}" for k in range(FLOPS)
    )
    return f"""* divider bench
.include "{header}"
.include "{netlist}"

{blocks.kit_cells(FLOP)}

* Add 10 Gohm to every node, because the kit flip-flops have no operating point at ss_cold without it
.option method=trap rshunt=1e10 klu

* supply
Vdd VDD 0 {{vdd}}
VSS VSS 0 0

* input clock with 20 ps edges through 100 ohm
Vck SRC VSS PULSE(0 {{vdd}} 50p 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})
Rsrc SRC CKIN 100

* blocks
Xinbuf CKIN CK CKB VDD VSS pt_inbuf
Xdiv CK CLKDIV VDD VSS pt_div8

* line lead-in pair
Nl1n L1P CK VSS VSS nmos_slvt l=20n nfin=8
Nl1p L1P CK VDD VDD pmos_slvt l=20n nfin=8
Nl2n L1N CKB VSS VSS nmos_slvt l=20n nfin=8
Nl2p L1N CKB VDD VDD pmos_slvt l=20n nfin=8

* monitor sampler inputs and clock detector
Nm1 MD1 CK MS VSS nmos_slvt l=20n nfin=4
Nm2 MD2 CKB MS VSS nmos_slvt l=20n nfin=4
Rm1 MD1 VDD 20k
Rm2 MD2 VDD 20k
Rm3 MS VSS 20k
Ndn DK CK VSS VSS nmos_slvt l=20n nfin=1
Ndp DK CK VDD VDD pmos_slvt l=20n nfin=1

* logic clock pins
{flops}

.control
tran 1p {stop:.6e} 0 {MAX_STEP:.0e}
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(CKIN) v(CLKDIV)
echo RUN_COMPLETE
.endc
.end
"""


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    fin_ghz = float(environment("SIGNOFF_FIN_GHZ"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"divider: corner {corner}, input {fin_ghz} GHz", flush=True)

    # Simulate
    try:
        spice.run(deck_text(header, netlist, fin_ghz), folder, "divider", minutes=8)
        data = spice.read_wrdata(folder / "divider.txt")
        (folder / "divider.txt").unlink()
    except (spice.SimulationError, ValueError) as failure:
        print(f"divider: {failure}", flush=True)
        return 1

    # Find the edges after start-up
    period = 1e-9 / fin_ghz
    start = SETTLE_PERIODS * 8 * period
    time = data["time"]
    inputs = measure.crossings(time, data["v(ckin)"], vdd / 2, "rise")
    outputs = measure.crossings(time, data["v(clkdiv)"], vdd / 2, "rise")
    outputs = outputs[outputs >= start]
    if outputs.size < 3:
        print(f"divider: only {outputs.size} CLKDIV edges after {start * 1e9:.2f} ns", flush=True)
        return 1

    # Judge the mean ratio, or the least steady period when they differ
    ratio, each = measure.judged_ratio(inputs, outputs, STEADY)
    print(f"divider: {len(each)} output periods, from {min(each):.4f} to {max(each):.4f} input periods")
    if max(each) - min(each) > STEADY:
        print("divider: output periods differ, the one farthest from the mean is judged")
    print(f"ratio = {ratio:.3f}", flush=True)

    # Report the CPU of the run, ngspice included
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
