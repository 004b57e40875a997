# Loop bandwidth below 60 MHz

The loop bench fits the bandwidth to the settling after PDEN, from the point where the line is within 5 % of a period from lock. The specification's loop bandwidth low row asks for at least 60 MHz at every corner and both input frequencies, and the architecture aims at 66 MHz for margin. Every run below is a schematic run.

| Attempt | What changed | tt 3.2 GHz | ss_cold 3.2 GHz | ff_hot 3.2 GHz | Run |
|---|---|---|---|---|---|
| 0 | Sign-off state: Δ_SR 0.243 VDD, pump codes 46 to 76 µA, ICP by band 2, 2, 3, 3 | 57.0 MHz (band 2, ICP 3) | 56.8 MHz (band 0, ICP 2) | 65.9 MHz (band 3, ICP 3) | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56, 68, 76 and 88 µA, ICP by band 2, 3, 3, 2 | 64.0 MHz (band 2, ICP 3) | 63.8 MHz (band 0, ICP 2) | not run | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/corners/l1_tt -j 2` and `loop --corner ss_cold --out /tmp/pt/corners/l1_ss_cold -j 2` |
| 2 | Attempt 1 with the band curves moved to the settled VREG and the preset 8 % short | 84.3 MHz (band 1, ICP 3) | 66.4 MHz | 66.9 MHz (band 3, ICP 2) | the same with `--out /tmp/pt/corners/l2_tt`, `/tmp/pt/corners/l2_ss_cold` and `loop --corner ff_hot --at fin_ghz=3.2 --out /tmp/pt/corners/l2_ff32 -j 1` |
| 3 | Line sized for matching, rail samplers on VCTRL directly | 81.5 MHz (band 1, ICP 3) | 67.0 MHz (band 0, ICP 2, model 64.2 MHz) | 65.1 MHz (band 3, ICP 2, model 77.4 MHz) | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --out /tmp/pt/loop2/RUN -j 1` with RUN h_tt32, h_ss32 and h_ff32 (commit 8f90e3f) |
| 4 | Attempt 3 with the rail samplers behind their 10 ns filter, the loop bench starting the filter nodes at the preset VCTRL | 71.7 MHz (band 1) | 56.9 MHz (band 0, static error 0.23 ps) | 52.6 MHz (band 3) | `.ci/run` on a clean clone of 17adbac |

In attempt 2 every 3.2 GHz point meets 60 MHz and the margin of 66 MHz. With the settled curves tt locks in band 1 at 3.2 GHz, as the model's search now predicts, where S is higher than in band 2. The model gives 67.1 MHz at ss_cold and 3.2 GHz, the least of its input range (doc/model.md), so that point has no margin for the model's error.

In attempt 4 the 3.2 GHz points lost 10 to 12 MHz against attempt 3. The rail filter puts its two 100 fF capacitors on VCTRL through 100 kΩ, which is under the capacitors' reactance only below about 16 MHz, so at the loop bandwidth they add about 0.2 pF beside the 1 pF C_loop, and the 2.4 GHz points, whose bandwidth lay higher, stayed inside the window. The next attempt keeps the 10 ns time constant on a tenth of the capacitance (1 MΩ and 10 fF), which the model and the six loop points must then confirm.
