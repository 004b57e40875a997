"""Divider start-up bench: pt_div8 from random initial states"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, measure, spice  # noqa: E402

FLOP = "DFFHQNx1_ASAP7_75t_SL"
STATES = 8
SEED = 1
NODES = [f"{name}{stage}" for stage in (1, 2, 3) for name in ("A", "B", "Q")] + ["QB", "CLKDIV"]
SETTLE_PERIODS = 2
OUTPUT_PERIODS = 4


def deck_text(corner, fin_ghz):
    header, vdd = blocks.header(corner, fin_ghz)
    period = 1e-9 / fin_ghz
    stop = (SETTLE_PERIODS + OUTPUT_PERIODS + 0.5) * 8 * period + 0.2e-9
    generator = np.random.default_rng(SEED)
    states = []
    for k in range(STATES):
        levels = generator.integers(0, 2, len(NODES))
        initial = " ".join(f"v(Xdiv{k}.{node})={vdd * level}" for node, level in zip(NODES, levels))
        states.append(f"""* start state {k}
Vck{k} SRC{k} VSS PULSE(0 {{vdd}} 50p 20p 20p {period / 2 - 20e-12:.5e} {period:.5e})
Rsrc{k} SRC{k} CKIN{k} 100
Xinbuf{k} CKIN{k} CK{k} CKB{k} VDD VSS pt_inbuf
Xdiv{k} CK{k} CLKDIV{k} VDD VSS pt_div8
Xflop{k}a VSS VDD CLKDIV{k} VSS QNA{k} {FLOP}
Xflop{k}b VSS VDD CLKDIV{k} VSS QNB{k} {FLOP}
.ic {initial}
""")
    probes = " ".join(f"v(CK{k}) v(CLKDIV{k})" for k in range(STATES))
    return f"""* divider start-up bench
{header}{blocks.cells('pt_inbuf', 'pt_div8')}
{blocks.kit_cells(FLOP)}
.option method=trap

Vdd VDD 0 {{vdd}}
VSS VSS 0 0

{''.join(states)}
.control
tran 1p {stop:.5e} 0 1p uic
set wr_singlescale
set wr_vecnames
wrdata div8.txt {probes}
echo RUN_COMPLETE
.endc
.end
""", vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin-ghz", type=float, default=3.2)
    parser.add_argument("--folder", default="/tmp/pt_div8")
    options = parser.parse_args()
    print(f"div8: corner {options.corner}, {options.fin_ghz} GHz, {STATES} start states", flush=True)

    # Simulate
    deck, vdd = deck_text(options.corner, options.fin_ghz)
    try:
        _, data = blocks.simulate(deck, options.folder, "div8", minutes=10)
    except (spice.SimulationError, ValueError) as failure:
        print(f"div8: {failure}")
        return 1

    # Count input periods per output period in each state
    period = 1e-9 / options.fin_ghz
    time = data["time"]
    failed = False
    for k in range(STATES):
        inputs = measure.crossings(time, data[f"v(ck{k})"], vdd / 2, "rise")
        outputs = measure.crossings(time, data[f"v(clkdiv{k})"], vdd / 2, "rise")
        outputs = outputs[outputs >= SETTLE_PERIODS * 8 * period]
        if outputs.size < 2:
            print(f"div8: state {k}, CLKDIV does not toggle")
            failed = True
            continue
        each = measure.period_ratios(inputs, outputs)
        steady = max(abs(value - 8) for value in each) < 0.01
        failed |= not steady
        print(f"div8: state {k}, {len(each)} output periods of {min(each):.3f} to {max(each):.3f} "
              f"input periods, {'pass' if steady else 'FAIL'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
