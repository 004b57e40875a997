"""Sampler decision edge and decision time"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from parade_tap import blocks, figures, spice  # noqa: E402

SOURCE_OHMS = 50
INPUT_OHMS = 1000
EDGE = 20e-12
PERIOD = 1e-9
STEPS = [1e-3, -1e-3, 10e-3, -10e-3, 100e-3, -100e-3]


def common_modes(cell, vdd):
    # Tap crossing, low rail threshold and full swing for pt_sampler, the high rail for pt_sampler_n
    if cell == "pt_sampler":
        return {"tap": (0.15, STEPS), "rail": (0.26, STEPS), "full": (vdd / 2, [vdd, -vdd])}
    return {"rail": (vdd - 0.04, STEPS)}


def stimulus(vcm, steps):
    # Change the inputs halfway through every reset phase
    plus, minus = [(0, vcm)], [(0, vcm)]
    for k, step in enumerate(steps):
        t = (k + 0.75) * PERIOD
        plus += [(t, plus[-1][1]), (t + EDGE, vcm + step / 2)]
        minus += [(t, minus[-1][1]), (t + EDGE, vcm - step / 2)]
    text = lambda points: " ".join(f"{t:.4g} {v:.5f}" for t, v in points)
    return text(plus), text(minus)


def deck(head, include, vdd, cell, vcm, steps):
    # pt_sampler evaluates on the falling clock, pt_sampler_n on the rising clock
    evaluate_low = cell == "pt_sampler"
    first, second = (0, vdd) if evaluate_low else (vdd, 0)
    stop = (len(steps) + 1.2) * PERIOD
    plus, minus = stimulus(vcm, steps)
    return f"""{cell} decisions at {vcm:.3f} V
{head}{include}
Vdd vdd 0 {vdd}
Vck cks 0 pulse({first} {second} {PERIOD * 1.25:.4g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})
Rck cks cki {SOURCE_OHMS}
Xck 0 vdd cki clk INVx2_ASAP7_75t_SL
Vinp inps 0 pwl({plus})
Vinn inns 0 pwl({minus})
Rinp inps inp {INPUT_OHMS}
Rinn inns inn {INPUT_OHMS}
Xdut inp inn clk q qb vdd 0 {cell}
Xlq 0 vdd q qy INVx1_ASAP7_75t_SL
Xlqb 0 vdd qb qby INVx1_ASAP7_75t_SL
.options method=trap
.tran 0.5p {stop:.4g} 0 0.5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata sampler.dat v(clk) v(q) v(qb)
echo RUN_COMPLETE
.endc
.end
"""


def decisions(data, vdd, evaluate_low, steps):
    return figures.decision_times(data["time"], data["v(clk)"], data["v(q)"], data["v(qb)"], vdd, evaluate_low,
                                  steps, PERIOD)


def main():
    cell = "pt_sampler_n" if "--n" in sys.argv else "pt_sampler"
    if "--n" in sys.argv:
        sys.argv.remove("--n")
    args = blocks.arguments("sampler decision edge and time")
    head, vdd = blocks.header(args.corner)
    include = blocks.cells(cell) + blocks.kit_cells("INVx1_ASAP7_75t_SL", "INVx2_ASAP7_75t_SL")
    worst = {}
    for label, (vcm, sizes) in common_modes(cell, vdd).items():
        print(f"{args.corner}: {cell} at {vcm:.3f} V ({label})", flush=True)
        # Open with a decision of the opposite sign so that the first timed step changes Q
        steps = [-sizes[0]] + sizes
        name = f"{cell}_{label}"
        blocks.run_or_exit(deck(head, include, vdd, cell, vcm, steps), f"{args.dir}/{name}", name)
        try:
            times = decisions(spice.read_wrdata(f"{args.dir}/{name}/sampler.dat"), vdd, cell == "pt_sampler", steps)
        except ValueError as failure:
            print(f"FAILED {name}: {failure}", flush=True)
            raise SystemExit(1)
        for step, time in zip(steps[1:], times[1:]):
            if time is None:
                print(f"FAILED {name}: no output edge for {step * 1e3:+g} mV", flush=True)
                raise SystemExit(1)
            print(f"  {step * 1e3:+6g} mV: {time * 1e12:.1f} ps", flush=True)
            size = "full" if label == "full" else f"{abs(step) * 1e3:g}mv"
            worst[size] = max(worst.get(size, 0), time)
    prefix = "sampler_n" if cell == "pt_sampler_n" else "sampler"
    for size, time in worst.items():
        print(f"{prefix}_decision_{size}_ps = {time * 1e12:.2f}")


if __name__ == "__main__":
    main()
