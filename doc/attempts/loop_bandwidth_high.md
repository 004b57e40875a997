# Loop bandwidth above 120 MHz at ff_hot and 2.4 GHz

The loop bench fits the bandwidth to the settling after PDEN, from the point where the line is within 5 % of a period from lock. The specification's loop bandwidth rows allow 60 to 120 MHz at every corner and both input frequencies. Every run below is a schematic run, and the model figure is the model's bandwidth at the same lock point.

| Attempt | What changed | ff_hot 2.4 GHz | tt 2.4 GHz | Run |
|---|---|---|---|---|
| 0 | Sign-off state: Δ_SR 0.243 VDD, pump codes 46 to 76 µA, ICP by band 2, 2, 3, 3, preset 15 % short on the line deck's curves | 145.5 MHz (band 3, ICP 3, model 106.4 MHz) | 65.2 MHz (band 3) | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56, 68, 76 and 88 µA, ICP by band 2, 3, 3, 2 | 144.0 MHz (band 3, ICP 2, model 106.8 MHz) | 83.3 MHz (band 2, model 105.5 MHz) | `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=2.4 --out /tmp/pt/corners/l1_ff24 -j 1` and `loop --corner tt --out /tmp/pt/corners/l1_tt -j 2` |
| 2 | Attempt 1 with the band curves moved to the settled VREG and the preset 8 % short | 137.4 MHz (model 107.0 MHz) | 119.6 MHz (model 105.5 MHz) | the same with `--out /tmp/pt/corners/l2_ff24` and `/tmp/pt/corners/l2_tt` |
| 3 | Settle decks at the lock point of each clock, on the resized line cells that stood uncommitted in the working tree | not run | not run | `signoff sim signoff/parade_tap.toml loop --corner ss_cold --out /tmp/pt/corners/l6_ss_cold -j 2` gave 121.0 MHz at ss_cold and 2.4 GHz (model 100.2 MHz) and 67.0 MHz at 3.2 GHz (model 64.2 MHz) |
| 4 | Line sized for matching, rail samplers on VCTRL directly | 98.9 MHz (band 3, ICP 2, model 105.6 MHz) | 85.5 MHz (band 2, ICP 3) | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --out /tmp/pt/loop2/RUN -j 1` with RUN b_ff24 and b_tt24 (commit 50b0b97), and h_ss24 (8f90e3f), which gave 121.0 MHz at ss_cold and 2.4 GHz (model 100.2 MHz) |
| 5 | Attempt 4 with an RC filter at each rail sampler input and `.ic` on its node in a copy of the loop bench | 79.9 MHz | not run | the same with RUN x_ff24, and x_ss24 at ss_cold (87.3 MHz, model 100.2 MHz) |

## What the runs show

The band 3 pump current at ff_hot cannot be chosen on its own to meet both frequencies. In attempt 2 the same band and ICP code gave 137.4 MHz at 2.4 GHz and 66.9 MHz at 3.2 GHz, a ratio of 2.05 over a 1.33 times change of the input frequency, while the model gives 107.0 and 83.8 MHz. A lower code that brings 2.4 GHz under 120 MHz takes 3.2 GHz under 60 MHz. At tt the moved preset alone raised the 2.4 GHz figure from 83.3 to 119.6 MHz, because the transistor settling decays quickly at first and slowly near lock, and the fit starts where the settling enters 5 % of a period.

The transistor loop is faster than the model at 2.4 GHz (1.13 times at tt, 1.28 times at ff_hot) and slower at 3.2 GHz (0.84 times at tt, 0.80 times at ff_hot, 0.99 times at ss_cold). A pump current that rises with the input frequency, as the architecture's pump reference clocked by CLKDIV would give, scales the 2.4 GHz figures by 0.75 against 3.2 GHz. Applied to attempt 2 that would put ff_hot at about 103 MHz at 2.4 GHz and tt at about 90 MHz, with the 3.2 GHz points unchanged. pt_cp and pt_bias have no CLKDIV pin, so this reference needs a port on both cells and a change to pt_dll.
