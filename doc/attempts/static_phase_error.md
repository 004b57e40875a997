# Static phase error above the 1 ps budget

The specification's static phase error row allows 5 ps, and the architecture budgets 1 ps, because the wrap spacing from P7 to P0 carries 7/8 of it. Every run below is a schematic run of the loop bench, and the static error is the mean D - T over the 20 periods before the phase step.

| Attempt | What changed | tt 2.4 / 3.2 GHz | ss_cold 2.4 / 3.2 GHz | ff_hot 2.4 / 3.2 GHz | Run |
|---|---|---|---|---|---|
| 0 | Sign-off state | 0.88 / 0.05 ps | 0.96 / 0.52 ps | 4.35 / 2.50 ps | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56 to 88 µA, ICP by band 2, 3, 3, 2 | 1.83 / 0.09 ps | 0.92 / 0.67 ps | 3.36 ps / not run | `signoff sim signoff/parade_tap.toml loop --corner CORNER --out /tmp/pt/corners/l1_CORNER -j 2` (ff_hot: `--at fin_ghz=2.4 --out /tmp/pt/corners/l1_ff24 -j 1`) |
| 2 | Attempt 1 with the settled band curves and the preset 8 % short | 1.89 / 1.82 ps | not locked / 0.65 ps | 3.47 / 1.70 ps | the same with the l2_ folders |
| 3 | Line sized for matching, rail samplers on VCTRL directly | 1.16 / 1.30 ps | not locked (0.68 ps) / 0.83 ps | 1.39 / 0.59 ps | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --out /tmp/pt/loop2/RUN -j 1`, with RUN b_tt24, h_tt32, h_ss24, h_ss32, b_ff24 and h_ff32 (b_ on commit 50b0b97, h_ on 8f90e3f) |
| 4 | Attempt 3 with an RC filter at each rail sampler input and `.ic` on its node in a copy of the loop bench | not run | 1.33 ps / not run | 1.89 ps / not run | the same with RUN x_ss24 and x_ff24 |

## Where it comes from

The error grows as the lock VCTRL falls: 0.05 ps at tt in band 2 at 0.591 V, 1.8 to 1.9 ps at tt near 0.53 V, and 3.4 ps at ff_hot at 0.42 V. In the sign-off run at ff_hot and 2.4 GHz, FB led REF by 3.5 ps at lock, while P8 to FB and P0 to REF differed by only 0.9 ps, so most of the error is net pump charge and not the restorer paths.

The PFD deck with REF and FB in phase (pt_pfd into pt_cp, ICP code 2) was run at ff_hot with VCTRL started at the loop's lock point in place of VDD - 0.2 V. VCTRL rose by 245 µV a cycle after nine cycles at 0.42 V, against 53 µV at 0.535 V and still falling, which is about 0.2 fC a cycle of net source charge at the lock point. DEC was 1.9 ps wider than INC in the same run, which alone would sink charge. The pump's pulsed source charge therefore exceeds its sink charge near the bottom of the window, although the DC currents match within 1 %.

| Pump change, ff_hot, VCTRL 0.42 V | Drift after nine cycles | Run folder |
|---|---|---|
| As built (sink switch 9 fins) | +245 µV a cycle | /tmp/pt/corners/exp/base_ff_hot_0.42 |
| Sink switches 14 fins | +182 µV a cycle | /tmp/pt/corners/exp/wd14_ff_hot_0.42 |
| Sink switches 5 fins | +344 µV a cycle | /tmp/pt/corners/exp/wd5_ff_hot_0.42 |
| Source switches halved | +373 µV a cycle | /tmp/pt/corners/exp/wuhalf_ff_hot_0.42 |

These were runs of benches/blocks/pfd.sp with the initial VCTRL changed, each about 7 s, made with a script outside the repository. Wider sink switches reduce the charge, but at 14 fins the drift still corresponds to about 2 ps, so switch size alone does not close it. The next step is a PFD deck that holds VCTRL at the lock point of each corner, so that the model takes the offset where the loop runs, and a pump whose pulsed charge is balanced at the bottom of the window.
