# Loop bandwidth below 60 MHz

These attempts were read on the settling after PDEN, from the point where the line is within 5 % of a period from lock. The loop bench now reads the bandwidth from the phase-step response after lock, and the attempts on that reading, which judge both bandwidth rows at once, are in doc/attempts/loop_bandwidth_high.md. The specification's loop bandwidth low row asks for at least 60 MHz at every corner and both input frequencies, and the architecture aims at 66 MHz for margin. Every run below is a schematic run.

| Attempt | What changed | tt 3.2 GHz | ss_cold 3.2 GHz | ff_hot 3.2 GHz | Run |
|---|---|---|---|---|---|
| 0 | Sign-off state: Δ_SR 0.243 VDD, pump codes 46 to 76 µA, ICP by band 2, 2, 3, 3 | 57.0 MHz (band 2, ICP 3) | 56.8 MHz (band 0, ICP 2) | 65.9 MHz (band 3, ICP 3) | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56, 68, 76 and 88 µA, ICP by band 2, 3, 3, 2 | 64.0 MHz (band 2, ICP 3) | 63.8 MHz (band 0, ICP 2) | not run | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/corners/l1_tt -j 2` and `loop --corner ss_cold --out /tmp/pt/corners/l1_ss_cold -j 2` |
| 2 | Attempt 1 with the band curves moved to the settled VREG and the preset 8 % short | 84.3 MHz (band 1, ICP 3) | 66.4 MHz | 66.9 MHz (band 3, ICP 2) | the same with `--out /tmp/pt/corners/l2_tt`, `/tmp/pt/corners/l2_ss_cold` and `loop --corner ff_hot --at fin_ghz=3.2 --out /tmp/pt/corners/l2_ff32 -j 1` |
| 3 | Line sized for matching, rail samplers on VCTRL directly | 81.5 MHz (band 1, ICP 3) | 67.0 MHz (band 0, ICP 2, model 64.2 MHz) | 65.1 MHz (band 3, ICP 2, model 77.4 MHz) | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --out /tmp/pt/loop2/RUN -j 1` with RUN h_tt32, h_ss32 and h_ff32 (commit 8f90e3f) |
| 4 | Attempt 3 with the rail samplers behind their 10 ns filter, the loop bench starting the filter nodes at the preset VCTRL | 71.7 MHz (band 1) | 56.9 MHz (band 0, static error 0.23 ps) | 52.6 MHz (band 3) | `.ci/run` on a clean clone of 17adbac |
| 5 | Attempt 4 with the filter on 1 MΩ and 10 fF, the same 10 ns | 76.2 MHz (band 1) | 67.2 MHz (band 0) | 63.1 MHz (band 3) | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=3.2 --out /tmp/pt/loopfast/b_CORNER32 -j 1` (pump of 0f7a3b3) |
| 6 | The filter on 330 kΩ and 30 fF in a copy of the tree | 75.0 MHz (band 1) | 65.3 MHz (band 0) | 60.2 MHz (band 3) | `PARADE_TAP_SHARED_FIT=1 signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=3.2 --out /tmp/pt/loopfast/g_CORNER32 -j 1` (pump of 0f7a3b3) |

In attempt 2 every 3.2 GHz point meets 60 MHz and the margin of 66 MHz. With the settled curves tt locks in band 1 at 3.2 GHz, as the model's search now predicts, where S is higher than in band 2. The model gives 67.1 MHz at ss_cold and 3.2 GHz, the least of its input range (doc/model.md), so that point has no margin for the model's error.

In attempt 4 the 3.2 GHz points lost 10 to 12 MHz against attempt 3. The rail filter puts its two 100 fF capacitors on VCTRL through 100 kΩ, which is under the capacitors' reactance only below about 16 MHz, so at the loop bandwidth they add about 0.2 pF beside the 1 pF C_loop, and the 2.4 GHz points, whose bandwidth lay higher, stayed inside the window. The next attempt keeps the 10 ns time constant on a tenth of the capacitance (1 MΩ and 10 fF), which the model and the six loop points must then confirm.

In attempt 5 the 3.2 GHz points at ss_cold and ff_hot came back to within 2 MHz of attempt 3, tt stayed 5 MHz under it, and all six points lock. The 2.4 GHz points ran with the block deck figures shared from the 3.2 GHz fits (`PARADE_TAP_SHARED_FIT=1 signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=2.4 --out /tmp/pt/loopfast/c_CORNER24 -j 1`), which gives the same model and the same deck as a fit of their own. Every figure below is from a schematic run.

| Point | Locked | Static error | Spacing error | Bandwidth | Model error | Band |
|---|---|---|---|---|---|---|
| tt, 2.4 GHz | 1 | 1.21 ps | 1.30 ps | 93.9 MHz | 135.0 % | 2 |
| tt, 3.2 GHz | 1 | 1.32 ps | 1.33 ps | 76.2 MHz | 136.1 % | 1 |
| ss_cold, 2.4 GHz | 1 | 0.70 ps | 0.88 ps | 96.1 MHz | 128.4 % | 0 |
| ss_cold, 3.2 GHz | 1 | 0.74 ps | 0.62 ps | 67.2 MHz | 129.2 % | 0 |
| ff_hot, 2.4 GHz | 1 | 1.51 ps | 1.81 ps | 113.2 MHz | 136.4 % | 3 |
| ff_hot, 3.2 GHz | 1 | 0.63 ps | 0.79 ps | 63.1 MHz | 148.6 % | 3 |

Every point meets the lock, static error, spacing and bandwidth rows. The margin of 66 MHz is still missed at ff_hot and 3.2 GHz, and ff_hot at 2.4 GHz lies 6 % under the 120 MHz of the loop bandwidth high row. The model error grew by 6 to 11 points against attempt 4, while the model's step response stayed the same to the digit. The transistor line's dip in the first period after the step is about 0.1 ps deeper and its peak about 0.1 ps lower, and the figure divides the first-period difference by that peak. The runs without the filter gave 124 to 156 % at the same 3.2 GHz points.

The smaller capacitance costs margin at the rail comparators. In the short deck of the two samplers and pt_ladder from the failure note on the rail filter start, with the filter on 1 MΩ and 10 fF, each filter node swings 7 mV peak to peak at ss_cold and 22 mV at ff_hot, where 100 fF swung 2.3 mV. C_loop itself moves 9 to 52 µV peak to peak. RAILSR read correctly at 3 mV on either side of VREFSR at both corners, but low with VCTRL 1 mV below VREFSR at ff_hot, so its threshold moves by 1 to 3 mV there. RAILHI read high with VCTRL 3 mV below VREFHI at ff_hot and low at 5 mV below, so its threshold moves by 3 to 5 mV. At ss_cold it moves by 1 to 3 mV. That shift is added to the 20 mV of three-sigma offset that the rail thresholds allow. The deck was built by scripts outside the repository (/tmp/pt/loopfast/kick/kick.py, kick2.py, kick30.py and kick100.py, about 17 s a run).

The filter capacitance therefore trades the bandwidth at ff_hot and 3.2 GHz against the RAILHI threshold at ff_hot:

| Filter | Bandwidth, ff_hot 3.2 GHz | Filter node swing, ff_hot | RAILHI threshold shift, ff_hot |
|---|---|---|---|
| 100 kΩ, 100 fF (attempt 4) | 52.6 MHz | 2.3 mV | under 1 mV |
| 330 kΩ, 30 fF (attempt 6) | 60.2 MHz | 7.5 mV | 1 to 2 mV |
| 1 MΩ, 10 fF (attempt 5) | 63.1 MHz | 22 mV | 3 to 5 mV |

Attempt 6 met the row at all three 3.2 GHz points, but by 0.2 MHz at ff_hot, so the filter stays on 1 MΩ and 10 fF. Its 2.4 GHz points were not run. The model errors of attempt 6 were 133.7, 127.4 and 146.0 % (tt, ss_cold, ff_hot).

## Sign-off run

With the filter on 1 MΩ and 10 fF and the pump's full-size replica, the CI run of 9e49ce2 gave 93.7, 76.1, 96.1, 67.2, 101.2 and 62.2 MHz (tt, ss_cold, ff_hot at 2.4 and 3.2 GHz, schematic), with every point locked, so the row is met at all six points. ff_hot at 3.2 GHz keeps 2.2 MHz of margin.
