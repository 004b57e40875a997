"""Input buffer bench: pt_inbuf with its loads"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, figures, spice  # noqa: E402

START = 3e-9
STOP = 10e-9


def deck_text(corner, fin_ghz):
    header, vdd = blocks.header(corner, fin_ghz)
    period = 1e-9 / fin_ghz
    return f"""* input buffer bench
{header}{blocks.cells('pt_inbuf', 'pt_div8', 'pt_ckdet', 'pt_bias')}

* Add 10 Gohm to every node, because the operating point fails at ss_cold without it
.option method=trap rshunt=1e10

Vdd VDD 0 {{vdd}}
Vddi VDDI 0 {{vdd}}
VSS VSS 0 0
Xbias VBN VBP VDD VSS pt_bias

* input clock with 20 ps edges through 100 ohm
Vck SRC VSS PULSE(0 {{vdd}} 50p 20p 20p {period / 2 - 20e-12:.5e} {period:.5e})
Rsrc SRC CKIN 100
Xinbuf CKIN CK CKB VDDI VSS pt_inbuf

* divider and clock detector
Xdiv CK CLKDIV VDD VSS pt_div8
Xdet CK VBP CKLOSS VDD VSS pt_ckdet

* line lead-in pair
Nl1n L1P CK VSS VSS nmos_slvt l=20n nfin=8
Nl1p L1P CK VDD VDD pmos_slvt l=20n nfin=8
Nl2n L1N CKB VSS VSS nmos_slvt l=20n nfin=8
Nl2p L1N CKB VDD VDD pmos_slvt l=20n nfin=8

* monitor sampler inputs
Nm1 MD1 CK MS VSS nmos_slvt l=20n nfin=4
Nm2 MD2 CKB MS VSS nmos_slvt l=20n nfin=4
Rm1 MD1 VDD 20k
Rm2 MD2 VDD 20k
Rm3 MS VSS 20k

.control
tran 1p {STOP:.5e} 0 1p
meas tran supply avg i(Vddi) from={START:.5e} to={STOP:.5e}
set wr_singlescale
set wr_vecnames
wrdata inbuf.txt v(CKIN) v(CK) v(CKB)
echo RUN_COMPLETE
.endc
.end
""", vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin-ghz", type=float, default=3.2)
    parser.add_argument("--folder", default="/tmp/pt_inbuf")
    options = parser.parse_args()
    print(f"inbuf: corner {options.corner}, {options.fin_ghz} GHz", flush=True)

    # Simulate
    deck, vdd = deck_text(options.corner, options.fin_ghz)
    try:
        log, data = blocks.simulate(deck, options.folder, "inbuf", minutes=10)
        supply = spice.values(log)["supply"]
    except (spice.SimulationError, ValueError, KeyError) as failure:
        print(f"inbuf: {failure}")
        return 1

    # Delay, crossing skew and edge time after start-up
    try:
        found = figures.buffer_timing(data["time"], data["v(ckin)"], data["v(ck)"], data["v(ckb)"], vdd,
                                      START, STOP - 1e-9)
    except ValueError as failure:
        print(f"inbuf: {failure}")
        return 1
    print(f"inbuf: CKIN to CK {found['delay'] * 1e12:.1f} ps, CKB fall less CK rise {found['skew_rise'] * 1e12:.1f} ps, "
          f"CKB rise less CK fall {found['skew_fall'] * 1e12:.1f} ps, CK rise 20-80 % {found['edge'] * 1e12:.1f} ps")
    print(f"inbuf: supply {-supply * 1e6:.1f} uA, {-supply * vdd * 1e3:.4f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
