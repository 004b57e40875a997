"""Rail thresholds and ladder current"""

from sampling_bench import arguments, cells, header, run, spice

# Thresholds as fractions of VDD: VH + 20 mV = VDD - 40 mV, and VREG_LO - 20 mV with VREG_LO 0.28 V, at 0.70 V
HIGH_RATIO = 0.66 / 0.70
LOW_RATIO = 0.26 / 0.70
RATIO_TOLERANCE = 0.005
MAX_CURRENT = 5e-6


def deck(head, include, vdd):
    return f"""ladder thresholds
{head}{include}
Vdd vdd 0 {vdd}
Vladder vladder 0 {vdd}
Xdut vreflo vrefhi vladder 0 pt_ladder
Xhi vdd vrefhi vdd q1 qb1 vdd 0 pt_sampler_n
Xlo vreflo vdd vdd q2 qb2 vdd 0 pt_sampler
.control
op
let high = v(vrefhi)
let low = v(vreflo)
let current = -i(vladder)
print high low current
echo RUN_COMPLETE
.endc
.end
"""


def main():
    args = arguments("ladder thresholds")
    head, vdd = header(args.corner)
    print(f"{args.corner}: ladder at {vdd} V", flush=True)
    log = run(deck(head, cells(["pt_ladder", "pt_sampler", "pt_sampler_n"], args.dir), vdd), args.dir, "ladder")
    found = spice.values(log)
    try:
        high, low, current = found["high"], found["low"], found["current"]
    except KeyError as missing:
        print(f"FAILED ladder: no {missing} in the log", flush=True)
        raise SystemExit(1)

    # Check the ratios and the current
    failed = False
    for name, value, ratio in [("VREFHI", high, HIGH_RATIO), ("VREFLO", low, LOW_RATIO)]:
        if abs(value / vdd - ratio) > RATIO_TOLERANCE:
            print(f"FAILED {name} {value:.4f} V is {value / vdd:.4f} of VDD, expected {ratio:.4f}", flush=True)
            failed = True
    if current > MAX_CURRENT:
        print(f"FAILED ladder current {current * 1e6:.2f} uA above {MAX_CURRENT * 1e6:g} uA", flush=True)
        failed = True
    print(f"ladder_vrefhi_v = {high:.4f}")
    print(f"ladder_vreflo_v = {low:.4f}")
    print(f"ladder_current_ua = {current * 1e6:.3f}")
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
