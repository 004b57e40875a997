# Loop bandwidth at 2.4 GHz on the phase-step response

The loop bench reads the bandwidth from the response to the late T/16 input step after lock, less the same run without the step, fitted from its peak down to 5 % of it as the model bench fits its own step (f = -f_in ln(r) / 2π). The specification's loop bandwidth rows allow 60 to 120 MHz at every corner and both input frequencies. Every figure below is from the schematic, at the corner's own passive spreads, from `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --at rspread=S --at cspread=S -j 1`.

| Attempt | What changed | tt 2.4 / 3.2 GHz | ss_cold 2.4 / 3.2 GHz | ff_hot 2.4 / 3.2 GHz | Model, tt / ss_cold / ff_hot | Run |
|---|---|---|---|---|---|---|
| 0 | Sign-off circuit of CI 9c635b3 (pump codes 56, 68, 76 and 88 µA, ICP by band 2, 3, 3, 2) on the new reading | 125.0 / 109.0 MHz | 159.1 / 83.1 MHz | 135.4 / 80.4 MHz | 84.3 to 103.5, 63.8 to 99.9, 77.1 to 105.4 MHz (CI 9c635b3) | /tmp/w/a0 with the run without the step in /tmp/w/n0 (a copy of the bench with no step) |
| 1 | Sink units of pt_cp and its replica on a tracking reference (nmos_sram, 2 fins, 6 kΩ on VCTRL, mirrored 10 to 9 into a copy of the VBN diode), ICP by band 2, 2, 1, 2 | 98.9 / 111.6 MHz | 94.7 / 79.4 MHz | 77.4 / 114.4 MHz | 80.7 to 90.1, 71.9 to 75.9, 67.8 to 92.1 MHz | /tmp/w/a1 (loop) and /tmp/w/m2 (model, with the detector offset taken at its own VCTRL) |
| 2 | Attempt 1 with a floor under the tracking bias from VBP (three unit pmos_lvt fins in series, about a sixth of the bias at the lock points), the tracking mirror at 7 to 10, ICP 2 in every band | 104.1 / 99.5 MHz | 94.5 / 81.7 MHz | 80.2 / 100.6 MHz | 77.6 to 87.8, 67.3 to 73.6, 70.4 to 85.4 MHz | /tmp/w/a3 (loop) and /tmp/w/m3 (model) |

Attempt 0 shows the miss at all three 2.4 GHz points. No pump code met both rates of band 0 at ss_cold or band 3 at ff_hot on it, because the bandwidth of one band was 1.9 and 1.7 times as large at 2.4 GHz as at 3.2 GHz. A code low enough for 2.4 GHz would have taken ss_cold at 3.2 GHz to about 60 MHz on transistors and under 60 MHz on the model, which read that point at 64 MHz.

In attempt 1 the pump current falls with the lock point. At the lock points of the ICP 2 code it is 51.3 and 69.7 µA at ss_cold (2.4 and 3.2 GHz), 60.1 and 104.6 µA at ff_hot, and 84.3 and 85.5 µA at tt, where the two rates lock at the same VCTRL in bands 2 and 1 (pump deck, `signoff sim signoff/parade_tap.toml block_pump --corner CORNER`). Every point met the window, locked, and kept its static error under 1.3 ps. Its least margins were ff_hot at 3.2 GHz (5.6 MHz under 120 MHz) and ff_hot at 2.4 GHz (17.4 MHz over 60 MHz). The model's logic bench then failed its dead_tail case: near VL the pump all but stopped, so after a stopped line LOCK came with the line still 6 % long.

Attempt 2 keeps a floor under the tracking bias, which lets dead_tail pass, and trims the tracking so that every point lies at least 15 MHz inside the window; it is the design that the sign-off run judges. At the lock points of code 2 the pump gives 78.4 and 79.3 µA at tt, 50.6 and 65.2 µA at ss_cold and 61.1 and 96.4 µA at ff_hot (2.4 and 3.2 GHz). Its figures in the sign-off run are in the README's results table. Attempt 2 ran the transient twice, with and without the step. The bench now branches one run at the step cycle (doc/attempts/bench_cpu.md, "Branched loop transient"), and CI def897e read the same circuit at 101.7 / 104.5 MHz at tt, 93.4 / 78.3 MHz at ss_cold and 79.2 / 101.4 MHz at ff_hot, -4 to +5 % from attempt 2. The response agreed within 0.02 ps period by period, and the end of the fit at 5 % of the peak moved by a period.

## Earlier attempts, read on the settling after PDEN

These attempts were read on the settling after PDEN, from the point where the line is within 5 % of a period from lock, which the bench no longer uses. The specification's loop bandwidth rows allow 60 to 120 MHz at every corner and both input frequencies. Every run below is a schematic run, and the model figure is the model's bandwidth at the same lock point.

| Attempt | What changed | ff_hot 2.4 GHz | tt 2.4 GHz | Run |
|---|---|---|---|---|
| 0 | Sign-off state: Δ_SR 0.243 VDD, pump codes 46 to 76 µA, ICP by band 2, 2, 3, 3, preset 15 % short on the line deck's curves | 145.5 MHz (band 3, ICP 3, model 106.4 MHz) | 65.2 MHz (band 3) | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56, 68, 76 and 88 µA, ICP by band 2, 3, 3, 2 | 144.0 MHz (band 3, ICP 2, model 106.8 MHz) | 83.3 MHz (band 2, model 105.5 MHz) | `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=2.4 --out /tmp/pt/corners/l1_ff24 -j 1` and `loop --corner tt --out /tmp/pt/corners/l1_tt -j 2` |
| 2 | Attempt 1 with the band curves moved to the settled VREG and the preset 8 % short | 137.4 MHz (model 107.0 MHz) | 119.6 MHz (model 105.5 MHz) | the same with `--out /tmp/pt/corners/l2_ff24` and `/tmp/pt/corners/l2_tt` |
| 3 | Settle decks at the lock point of each clock, on the resized line cells that stood uncommitted in the working tree | not run | not run | `signoff sim signoff/parade_tap.toml loop --corner ss_cold --out /tmp/pt/corners/l6_ss_cold -j 2` gave 121.0 MHz at ss_cold and 2.4 GHz (model 100.2 MHz) and 67.0 MHz at 3.2 GHz (model 64.2 MHz) |
| 4 | Line sized for matching, rail samplers on VCTRL directly | 98.9 MHz (band 3, ICP 2, model 105.6 MHz) | 85.5 MHz (band 2, ICP 3) | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --out /tmp/pt/loop2/RUN -j 1` with RUN b_ff24 and b_tt24 (commit 50b0b97), and h_ss24 (8f90e3f), which gave 121.0 MHz at ss_cold and 2.4 GHz (model 100.2 MHz) |
| 5 | Attempt 4 with an RC filter at each rail sampler input and `.ic` on its node in a copy of the loop bench | 79.9 MHz | not run | the same with RUN x_ff24, and x_ss24 at ss_cold (87.3 MHz, model 100.2 MHz) |

### What those runs showed

The band 3 pump current at ff_hot cannot be chosen on its own to meet both frequencies. In attempt 2 the same band and ICP code gave 137.4 MHz at 2.4 GHz and 66.9 MHz at 3.2 GHz, a ratio of 2.05 over a 1.33 times change of the input frequency, while the model gives 107.0 and 83.8 MHz. A lower code that brings 2.4 GHz under 120 MHz takes 3.2 GHz under 60 MHz. At tt the moved preset alone raised the 2.4 GHz figure from 83.3 to 119.6 MHz, because the transistor settling decays quickly at first and slowly near lock, and the fit starts where the settling enters 5 % of a period.

The transistor loop is faster than the model at 2.4 GHz (1.13 times at tt, 1.28 times at ff_hot) and slower at 3.2 GHz (0.84 times at tt, 0.80 times at ff_hot, 0.99 times at ss_cold). A pump current that rises with the input frequency, as the architecture's pump reference clocked by CLKDIV would give, scales the 2.4 GHz figures by 0.75 against 3.2 GHz. Applied to attempt 2 that would put ff_hot at about 103 MHz at 2.4 GHz and tt at about 90 MHz, with the 3.2 GHz points unchanged. pt_cp and pt_bias have no CLKDIV pin, so this reference needs a port on both cells and a change to pt_dll.
