"""Rail thresholds and ladder current"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, figures, spice  # noqa: E402

# Thresholds as fractions of VDD: VH + 20 mV = VDD - 40 mV, and VREG_LO - 20 mV with VREG_LO 0.28 V, at 0.70 V
HIGH_RATIO = 0.66 / 0.70
LOW_RATIO = 0.23 / 0.70
RATIO_TOLERANCE = 0.005
MAX_CURRENT = 5e-6


def deck(head, include, vdd):
    return f"""ladder thresholds
{head}{include}
Vdd vdd 0 {vdd}
Vladder vladder 0 {vdd}
Xdut vreflo vrefsr vrefhi vladder 0 pt_ladder
Xsr vrefsr vdd vdd q3 qb3 vdd 0 pt_sampler_n
Xhi vdd vrefhi vdd q1 qb1 vdd 0 pt_sampler_n
Xlo vreflo vdd vdd q2 qb2 vdd 0 pt_sampler
.control
op
let high = v(vrefhi)
let low = v(vreflo)
let search = v(vrefsr)
let current = -i(vladder)
print high low search current
echo RUN_COMPLETE
.endc
.end
"""


def main():
    args = blocks.arguments("ladder thresholds")
    head, vdd = blocks.header(args.corner)
    print(f"{args.corner}: ladder at {vdd} V", flush=True)
    include = blocks.cells("pt_ladder", "pt_sampler", "pt_sampler_n")
    log = blocks.run_or_exit(deck(head, include, vdd), args.dir, "ladder")
    found = spice.values(log)
    try:
        high, low, current = found["high"], found["low"], found["current"]
    except KeyError as missing:
        print(f"FAILED ladder: no {missing} in the log", flush=True)
        raise SystemExit(1)

    # Check the ratios and the current
    faults = figures.ladder_faults(high, low, current, vdd, HIGH_RATIO, LOW_RATIO, RATIO_TOLERANCE, MAX_CURRENT)
    for fault in faults:
        print(f"FAILED {fault}", flush=True)
    print(f"ladder_vrefhi_v = {high:.4f}")
    print(f"ladder_vreflo_v = {low:.4f}")
    print(f"ladder_vrefsr_v = {found['search']:.4f}")
    print(f"ladder_current_ua = {current * 1e6:.3f}")
    if faults:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
