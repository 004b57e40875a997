"""Interpolator bench: one sector of pt_interp on stand-in tap edges"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, figures, measure, spice  # noqa: E402

PERIODS_PER_CODE = 4
SETTLE_PERIODS = 2
START = 1e-9
TAP_SOURCE_OHMS = 200
CODES = 17


def deck_text(corner, fin_ghz, vreg, edge):
    header, vdd = blocks.header(corner, fin_ghz)
    period = 1e-9 / fin_ghz
    window = PERIODS_PER_CODE * period
    stop = START + CODES * window + 0.1e-9
    lines = []

    # Stand-in taps: eight phases at VREG swing through a source resistance onto the tap line load
    for k in range(8):
        delay = START + k * period / 8
        high = period / 2 - edge
        lines.append(f"Vph{k} SPH{k} VSS PULSE(0 {vreg} {delay:.5e} {edge:.3e} {edge:.3e} {high:.5e} {period:.5e})")
        lines.append(f"Vnh{k} SNH{k} VSS PULSE({vreg} 0 {delay:.5e} {edge:.3e} {edge:.3e} {high:.5e} {period:.5e})")
        for side in ("PH", "NH"):
            lines.append(f"R{side}{k} S{side}{k} {side}{k} {TAP_SOURCE_OHMS}")
            lines.append(f"C{side}{k} {side}{k} VSS {{1f*wire}}")

    # Sector 0: tap 0 on the even mux, tap 1 on the odd mux
    for j in range(4):
        lines.append(f"Veven{j} EVEN{j} VSS {vdd if j == 0 else 0}")
        lines.append(f"Vodd{j} ODD{j} VSS {vdd if j == 0 else 0}")

    # Fill the weight code by one each window, switching a quarter period before the window ends
    for k in range(16):
        switch = START + (k + 1) * window - period / 4
        lines.append(f"Vweight{k} WEIGHT{k} VSS PWL(0 0 {switch:.5e} 0 {switch + 50e-12:.5e} {vdd})")

    taps = " ".join(f"PH{k}" for k in range(8)) + " " + " ".join(f"NH{k}" for k in range(8))
    selects = " ".join([f"EVEN{j}" for j in range(4)] + [f"ODD{j}" for j in range(4)])
    weights = " ".join(f"WEIGHT{k}" for k in range(16))
    body = "\n".join(lines)
    deck = f"""* interpolator bench
{header}{blocks.cells('pt_bias', 'pt_interp')}
.option method=trap

Vdd VDD 0 {{vdd}}
Vddi VDDI 0 {{vdd}}
VSS VSS 0 0
Xbias VBN VBP VDD VSS pt_bias
Xinterp {taps}
+ {selects}
+ {weights}
+ VBP CKOUT VDDI VSS pt_interp

* monitor sampler clock pin
Nln LD CKOUT VSS VSS nmos_slvt l=20n nfin=2
Nlp LD CKOUT VDD VDD pmos_slvt l=20n nfin=2

{body}

.control
tran 1p {stop:.5e} 0 1p
meas tran supply avg i(Vddi) from={START + window:.5e} to={stop - 0.1e-9:.5e}
set wr_singlescale
set wr_vecnames
wrdata interp.txt v(CKOUT) v(SPH0)
echo RUN_COMPLETE
.endc
.end
"""
    return deck, vdd, window


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin-ghz", type=float, default=3.2)
    parser.add_argument("--vreg", type=float, default=0.35)
    parser.add_argument("--edge-ps", type=float, default=30)
    parser.add_argument("--folder", default="/tmp/pt_interp")
    options = parser.parse_args()
    print(f"interp: corner {options.corner}, {options.fin_ghz} GHz, VREG {options.vreg} V, "
          f"{options.edge_ps} ps tap edges", flush=True)

    # Simulate
    deck, vdd, window = deck_text(options.corner, options.fin_ghz, options.vreg, options.edge_ps * 1e-12)
    try:
        log, data = blocks.simulate(deck, options.folder, "interp", minutes=10)
        supply = spice.values(log)["supply"]
    except (spice.SimulationError, ValueError, KeyError) as failure:
        print(f"interp: {failure}")
        return 1

    # Delay from the tap 0 source edge to CKOUT, averaged over each window
    period = 1e-9 / options.fin_ghz
    time = data["time"]
    outputs = measure.crossings(time, data["v(ckout)"], vdd / 2, "rise")
    references = measure.crossings(time, data["v(sph0)"], options.vreg / 2, "rise")
    try:
        delays = figures.code_delays(outputs, references, CODES, START, window, SETTLE_PERIODS, period)
    except ValueError as failure:
        print(f"interp: {failure}")
        return 1

    # Report steps and endpoint INL in ps
    steps, inl = figures.linearity(delays)
    steps, inl = steps * 1e12, inl * 1e12
    print("interp: code  delay/ps  step/ps")
    for code in range(CODES):
        step = f"{steps[code - 1]:8.2f}" if code else "        "
        print(f"interp: {code:4d}  {delays[code] * 1e12:8.2f} {step}")
    print(f"interp: steps {steps.min():.2f} to {steps.max():.2f} ps, ideal {period / 128 * 1e12:.2f} ps, "
          f"endpoint INL {inl:.2f} ps, sector span {(delays[-1] - delays[0]) * 1e12:.2f} ps "
          f"(tap spacing {period / 8 * 1e12:.2f} ps)")
    print(f"interp: supply {-supply * 1e6:.0f} uA, {-supply * vdd * 1e3:.3f} mW")
    monotonic = bool(np.all(steps > 0))
    print(f"interp: {'monotonic' if monotonic else 'NOT monotonic'}")
    return 0 if monotonic else 1


if __name__ == "__main__":
    sys.exit(main())
