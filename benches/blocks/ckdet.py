"""Clock detector bench: pt_ckdet behind pt_inbuf, clock stopped low and high"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, figures, spice  # noqa: E402

EDGE = 20e-12
RUN_TIME = 6e-9
WATCH_TIME = 9e-9
SETTLE = 2e-9
LIMIT = 5e-9


def clock_pwl(vdd, period, stop_high):
    points = [(0.0, 0.0)]
    time = 0.2e-9
    while True:
        points += [(time, 0.0), (time + EDGE, vdd)]
        if stop_high and time + period / 2 > RUN_TIME:
            break
        points += [(time + period / 2, vdd), (time + period / 2 + EDGE, 0.0)]
        if not stop_high and time + period > RUN_TIME:
            break
        time += period
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def deck_text(corner, fin_ghz):
    header, vdd = blocks.header(corner, fin_ghz)
    period = 1e-9 / fin_ghz
    stop = RUN_TIME + WATCH_TIME
    cases = []
    for case, high in (("L", False), ("H", True)):
        cases.append(f"""* clock stopped {'high' if high else 'low'}
Vck{case} SRC{case} VSS PWL({clock_pwl(vdd, period, high)})
Rsrc{case} SRC{case} CKIN{case} 100
Xinbuf{case} CKIN{case} CK{case} CKB{case} VDD VSS pt_inbuf
Xdet{case} CK{case} VBP LOSS{case} VDD VSS pt_ckdet
Nln{case} LD{case} LOSS{case} VSS VSS nmos_slvt l=20n nfin=1
Nlp{case} LD{case} LOSS{case} VDD VDD pmos_slvt l=20n nfin=1
""")
    return f"""* clock detector bench
{header}{blocks.cells('pt_bias', 'pt_inbuf', 'pt_ckdet')}
.option method=trap

Vdd VDD 0 {{vdd}}
VSS VSS 0 0
Xbias VBN VBP VDD VSS pt_bias

{''.join(cases)}
.control
tran 1p {stop:.5e} 0 1p
set wr_singlescale
set wr_vecnames
wrdata ckdet.txt v(CKL) v(CKH) v(LOSSL) v(LOSSH)
echo RUN_COMPLETE
.endc
.end
""", vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin-ghz", type=float, default=2.4)
    parser.add_argument("--folder", default="/tmp/pt_ckdet")
    options = parser.parse_args()
    print(f"ckdet: corner {options.corner}, {options.fin_ghz} GHz", flush=True)

    # Simulate
    deck, vdd = deck_text(options.corner, options.fin_ghz)
    try:
        _, data = blocks.simulate(deck, options.folder, "ckdet", minutes=10)
    except (spice.SimulationError, ValueError) as failure:
        print(f"ckdet: {failure}")
        return 1

    # Judge each case
    time = data["time"]
    failed = False
    for case, name in (("l", "low"), ("h", "high")):
        clock = data[f"v(ck{case})"]
        loss = data[f"v(loss{case})"]
        try:
            highest, delay = figures.detector_response(time, clock, loss, vdd, SETTLE)
        except ValueError as failure:
            print(f"ckdet: stopped {name}, {failure}")
            return 1
        ok = highest < vdd / 2 and delay < LIMIT
        failed |= not ok
        print(f"ckdet: stopped {name}, CKLOSS peak while running {highest * 1e3:.0f} mV, "
              f"high {delay * 1e9:.2f} ns after the last edge, {'pass' if ok else 'FAIL'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
