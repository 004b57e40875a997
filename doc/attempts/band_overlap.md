# band_overlap

The specification asks that adjacent bands overlap by at least 10 % of the control range at every corner. The tuning bench judges the overlap over the windows that the band search accepts, because a lock point that the search rejects is never used. Bands 0 to 2 are accepted from the search threshold VREFSR up to VH, and band 3 from its RAILLO point (the VCTRL at which VREG reaches the threshold VREFLO) up to VH. Both thresholds are read from pt_ladder at the corner. The overlap of a pair is the shorter of the two VCTRL spans over which the bands give the same delays, divided by the control range VH - VL, and the bench prints the least of the three pairs as `overlap_pct`.

## How the bench measures a band

Each band is first swept down its window on the 2.4 GHz clock, with the follower driving VREG from a VCTRL staircase (35 mV steps, 1.8 ns each, 3 ps time step). Bands 0 to 2 end their sweep on VREFSR itself. Band 3 ends at the first step at least 5 mV below its own VREG_LO point, guessed from the follower fit of bands 0 to 2 with band 3's offset as far above band 2's as band 2's is above band 1's. A band's sweep also ends early where the band below predicts that its line would stop passing edges on that clock (near 1.6 periods of delay, or at the longest delay that a lower band passed before it stopped).

The follower is then fitted on every step that passed a settled edge pair, with V_GS = a_band + b ln(VREG), one offset a band and one slope for all four. VL is the highest VCTRL at which a band reaches VREG_LO, read on its running steps where they get there and on the fit otherwise (failure note "Tuning window low end read where the line had stopped"). Band 3's RAILLO point is read the same way.

Where a band's line passes no settled edge pair on the 2.4 GHz clock, the remaining steps of its window are measured on a slower clock. A 2.4 GHz step counts as such a step where an arrival is spaced from the edge before more than 25 % closer or further than its launch (failure note "Tuning bench reads band 3 on the fixed clock at ss and 125 C"). VREG is held by a source at the value that the follower fit gives for that VCTRL on the 2.4 GHz clock, so the curve stays referred to the 2.4 GHz line current, and no follower has to settle after a step. One clock serves all the held steps of a band, with a period 1.25 times the longest delay predicted among them, so that each stage has time to switch, as it does at a lock point. VREG steps 40 ps before a clock edge, and the step lasts until the edge after that one has arrived. Delays are predicted from the band's own steps and, below them, from the band below scaled to its lowest step. Band 3 is held down to VL and below it only while its delay is still shorter than the longest delay of band 2's accepted window, which is all that the overlap needs. The bench prints a note naming each band and range measured on a slower clock, its clock, and the reason. Since commit 969c16c such steps hold VCTRL with the follower live instead (section "Slow steps on the live follower").

You can run the bench at one corner with:

```
signoff sim signoff/parade_tap.toml tuning --corner ss_cold -j 1
```

## Attempts

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | First-cut band loads (1.6 fF a unit) and the tuning bench clocked at 2.8 GHz | tt: 44.3 %. ss_cold: no figure, because bands 2 and 3 passed no edge below VCTRL 0.605 V | `signoff sim signoff/parade_tap.toml tuning --corner tt` and `--corner ss_cold`, schematic |
| 2 | The tuning bench clocked at 2.4 GHz, the lowest input frequency, so that slow bands pass edges | ss_cold: no figure. Band 3 is 657 ps at VH, already longer than the 417 ps of 2.4 GHz, and gives one point in the window | `signoff sim signoff/parade_tap.toml tuning --corner ss_cold`, schematic |
| 3 | Slow bands on their own clock, referred to the 2.4 GHz line current, and the overlap judged over the windows that the search accepts (VREFSR 0.5133 V, so Δ_SR 0.1867 V at tt, from the ladder at 0.267 VDD) | tt: 18.91 % over the accepted windows (pairs 18.9, 29.1 and 38.2 %), 50.28 % over VL to VH. Clocks 2.40, 1.50, 0.95 and 0.55 GHz, shifts 0, 13.6, 30.5 and 47.1 mV. fmin 0.877 GHz, fmax 8.324 GHz | `signoff sim signoff/parade_tap.toml tuning --corner tt --out /tmp/pt/tuning/final_tt`, schematic, with the doubled stage, tap buffer, restorer and follower sizes that were in the working tree on top of 758f294 |
| 3 | The same bench at ss_cold (VREFSR 0.4876 V, so Δ_SR 0.1774 V) | No figure. Band 0 stopped passing edges below 0.500 V at 2.4 GHz and ran again at 1.2 GHz, where its four lowest steps held no settled edge pair. Band 1 stopped below 0.491 V at 0.60 GHz and ran again at 0.30 GHz. Band 2 ran at 0.40 GHz (shift 29.8 mV). Band 3, planned at 0.20 GHz, passed no edge on that clock even at VH, where it gave 690.7 ps at 2.4 GHz, and the run was stopped in its sweep at 0.10 GHz | `signoff sim signoff/parade_tap.toml tuning --corner ss_cold --out /tmp/pt/tuning/final_ss_cold`, schematic, same tree as the tt row |
| 4 | Steps that the 2.4 GHz clock cannot run are measured on a slower clock with VREG held at the follower fit of the 2.4 GHz steps, sweeps cut where the line would stop, the overlap judged over the accepted windows again and VL read on running steps | ss_cold: 49.45 % (pairs 49.5, 65.2 and 77.3 %). tt: 21.41 % (pairs 21.4, 30.3 and 40.5 %). ff_hot: 6.28 %, missed (pairs 6.3, 13.1 and 21.3 %) | the runs in the table of attempt 4, schematic, on commit 7dd6c4c |

Attempt 3 was taken out before the sign-off run because it gave no figure at ss_cold and took more CPU than the bench before it (919 s at tt against 767 s). Its slower clocks left three problems. A band swept again at half the clock kept step lengths sized for at most 1.33 periods, so steps whose delay was longer held no settled pair. After each clock drop VREG rose only through the follower's small current, so the step at VH on a 0.30 GHz clock read 0.4014 V where the trend of the lower steps pointed to about 0.41 V. Its 2 ps sweeps on slow clocks stopped with "timestep too small" and were repeated at 1 ps. Between attempts 3 and 4 the bench was back to four sweeps on the 2.4 GHz clock, judged over the whole window VL to VH, which gave 42.83 % at tt (`signoff sim signoff/parade_tap.toml tuning --corner tt --out /tmp/pt/tuning4/base_tt -j 1` on commit 0feb95b) and 55.6 % at ff_hot, and no figure at ss_cold.

## Attempt 4

Holding VREG with a source removes the follower from the slow runs, so neither the settling of VREG nor the shift of V_GS with the clock enters them. What is left is the follower fit below the lowest running step. At ss_cold its slope comes from steps between 0.30 and 0.37 V of VREG and is used down to 0.25 V, and band 3's offset comes from its one step at VH. The local slope of band 0 there ranges from 0.036 to 0.048 against the fitted 0.043, and a slope error of 0.007 would move band 3's held steps and VL by about 2 mV, which is 2 % of VH - VL.

| Corner | Run | overlap_pct | fmin_ghz | fmax_ghz | vl_v | Held on a slower clock | CPU |
|---|---|---|---|---|---|---|---|
| ss_cold | `signoff sim signoff/parade_tap.toml tuning --corner ss_cold --out /tmp/pt/tuning4/final_ss_cold -j 1` | 49.45 | 0.3768 | 4.4709 | 0.4940 | band 0 at 0.4877 V (1.340 GHz), band 1 at 0.4877 V (0.670 GHz), band 2 from 0.570 to 0.4877 V (0.396 GHz), band 3 from 0.570 to 0.4940 V (0.306 GHz) | 196 s |
| tt | `signoff sim signoff/parade_tap.toml tuning --corner tt --out /tmp/pt/tuning4/final_tt -j 1` | 21.41 | 0.9075 | 8.3893 | 0.4588 | band 3 from 0.500 to 0.4588 V (0.843 GHz) | 208 s |
| ff_hot | `signoff sim signoff/parade_tap.toml tuning --corner ff_hot --out /tmp/pt/tuning4/dev5_ff -j 1` | 6.28 | 2.1287 | 12.9170 | 0.4071 | none | 196 s |

band_overlap is met at ss_cold and tt and missed at ff_hot, where bands 0 and 1 share only 6.3 % of the control range within their accepted windows. The line there is fast and flat near VH, so band 0 uses most of its accepted window (VH - VREFSR = 0.136 V) before it reaches band 1's delay at VH (failure note "Bands 0 and 1 barely overlap at ff_hot within the search windows").

The figures at tt and ff_hot moved from those of the bench before attempt 4 for three reasons, and none is a change in the line. The overlap is judged over the accepted windows again, in place of the whole window VL to VH. On the curves of the bench before attempt 4 at tt, that alone gives 19.18 % instead of 42.83 %, and at ff_hot the same change takes the figure from 55.6 % to below the limit. VL is read on running steps, which moves it at tt from 0.4378 to 0.4588 V, and the smaller range VH - VL raises the overlap at tt to 21.6 % on those curves. fmin at tt falls from 1.4193 GHz to 0.9075 GHz because band 3 is now measured down to VL instead of stopping at 0.500 V. The 3 ps step shortens the shortest delays by up to 0.55 %, so fmax reads 12.917 GHz at ff_hot against 12.984 GHz at 2 ps and 8.3893 GHz at tt against 8.4079 GHz.

At the same VREG, the held runs agree with the 2.4 GHz runs within 2 %. In a trial at ss_cold, band 0 held at the VREG of its 2.4 GHz steps at 0.535 and 0.500 V gave 400.1 and 596.8 ps against 392.2 and 587.2 ps on the 2.4 GHz clock at a 1 ps step, and band 3 at VH gave 708.7 ps against 703.7 ps. The delay hardly depends on the held clock itself: band 2 at ss_cold gave 722.2, 1052.6 and 2112.6 ps on a 0.432 GHz clock and 722.3, 1052.7 and 2112.6 ps on a 0.396 GHz clock.

Bands 0 to 2 are now measured only down to VREFSR, so `kdl_max_ns_per_v` and the lock points printed by the bench cover their curves from there up. Band 3's held steps are steeper than any 2.4 GHz step, which raises `kdl_max_ns_per_v` to 8.86 ns/V at tt and 29.9 ns/V at ss_cold.

The tuning plots at the three corners are drawn by `python3 tools/plots.py tuning LOG OUT --title ...` from the command logs of the three runs above. Points held on a slower clock are drawn hollow.

## Run time

The bench spends nearly all of its CPU in ngspice, 45 to 52 s for a sweep of five steps on the 2.4 GHz clock at tt and about 4 s for the operating point of each deck. The 2.4 GHz sweeps run at a maximum step of 3 ps, which gave the delays of 2 ps within 0.42 ps (band 0 at ff_hot, 77.42 against 77.0 ps at VH) and 0.3 ps at tt, for about 80 % of the CPU. A 4 ps step was 0.65 ps long on band 0 at VH at tt, twice the error of 3 ps there, and was not taken. Held runs use a maximum step of 4 ps, which gave the delays of a 2 ps step within 0.12 ps on band 3 at ss_cold (961.4, 1425.6 and 2646.9 ps) for 48 s of CPU against 86 s. An 8 ps step stopped with "timestep too small" at the first clock edge. A run that stops that way is repeated at the next finer step, down to 1 ps, and the bench says so. Since then bands 2 and 3, and band 1 where band 0 is at least 110 ps at VH, sweep at 4 ps, the held runs at 5 ps, and each slow step ends 1.2 predicted delays after its last edge (bench CPU record, section "Tuning and monitor").

| Run | What ran | CPU |
|---|---|---|
| Before attempt 3, `signoff sim signoff/parade_tap.toml tuning --corner tt --at fin_ghz=2.4` | Four sweeps of 10 steps at 2.4 GHz, 1 ps, 1.8 ns a step | 767 s |
| Attempt 3 at tt | Band 0 at 2 ps (100 s), band 1 at 2 ps (120 s), bands 2 and 3 at 2 ps until they stopped with "timestep too small", then again at 1 ps (207 s and 254 s) | 919 s |
| Before attempt 4, at tt on commit 0feb95b | Four sweeps of 10 steps at 2.4 GHz, 2 ps | 480 s |
| Attempt 4 at ss_cold, 2 ps sweeps (`--out /tmp/pt/tuning4/dev2_ss`) | Sweeps of 4, 3, 1 and 1 steps at 2.4 GHz (111 s), held runs of 1, 1, 3 and 3 steps (105 s) | 216 s |
| Attempt 4 at ff_hot, 2 ps sweeps (`--out /tmp/pt/tuning4/dev4_ff`) | Sweeps of 5, 5, 5 and 10 steps at 2.4 GHz | 328 s |
| Attempt 4 at ss_cold, final | Sweeps of 4, 3, 1 and 1 steps at 3 ps, held runs of 1, 1, 3 and 3 steps | 196 s |
| Attempt 4 at tt, final | Sweeps of 5 steps in every band at 3 ps (188 s), one held run of 2 steps (20 s) | 208 s |
| Attempt 4 at ff_hot, final | Sweeps of 5, 5, 5 and 9 steps at 3 ps | 196 s |

Every run above except the first two was taken with other benches running on the machine, whose load raised the CPU of the bench before attempt 4 at tt from about 360 to 410 s to 480 s. A step of 2 ps on the 2.4 GHz clock gave the same delays as 1 ps within 0.2 ps on band 0 at tt (120.6 against 120.4 ps at VH, 459.2 against 459.2 ps at 0.430 V), and the same ss_cold figures within a tenth of a percent in the bench before attempt 4.

## Slow steps on the live follower

This entry is not an attempt at the row. It records how the figures moved when the bench stopped holding VREG with a source, which no bench may do on a node inside the IP.

A step that the 2.4 GHz clock cannot run now holds VCTRL, as the 2.4 GHz steps do, and the follower drives VREG. Each step is clocked at its own predicted delay, which is about where the loop would lock at that VCTRL, and it is measured 3 ns after VCTRL steps, once VREG has settled. Delays are predicted against VCTRL from the band's own 2.4 GHz steps and, below them, from the band below scaled to its lowest step. VL is the VCTRL at which band 3 reaches VREG_LO, read on its slow steps where they cross it and on its running 2.4 GHz steps otherwise. Band 3's VREFLO point is read the same way, or extended from its two lowest slow steps over at most 40 mV of VREG. The follower fit of the 2.4 GHz steps now only plans band 3's sweeps, and it stands in for VL only where no measured step reaches VREG_LO, which the bench then says.

Before the change, a study at ss_cold held VCTRL with the follower live on one slow clock. At the same VCTRL, VREG sat 47 to 52 mV higher on a 0.306 GHz clock than the follower fit of the 2.4 GHz steps gave (band 3 at 0.570, 0.535 and 0.494 V), and 12 to 14 mV higher on a 1.34 GHz clock (band 0 at 0.535 and 0.4877 V). Band 3 at 0.494 V gave 1205 ps against 2654 ps with VREG held. The follower carries the line's current, which falls with the clock, so its V_GS falls by about 22 mV for every factor e of clock at ss_cold. The shift therefore matters for both rows, and one slow clock for a whole band is not enough, because its upper steps would run several times slower than their lock points. The delay at a given VREG hardly depends on the clock (within 2 %), so range_low, which is the delay of band 3 where VREG reaches VREG_LO, barely moves. The window end VL is a VCTRL, and it moves down by the V_GS shift at band 3's lowest lock rate.

| Corner | overlap_pct | fmin_ghz | fmax_ghz | vl_v | Slow steps | CPU |
|---|---|---|---|---|---|---|
| tt | 17.89 (21.41 before) | 0.9026 (0.9075) | 8.3893 (same) | 0.4232 (0.4588) | band 3 from 0.500 to 0.4088 V, 1.401 to 0.740 GHz | 194 s |
| ss_cold | 34.92 (49.45 before) | 0.3722 (0.3768) | 4.4709 (same) | 0.4478 (0.4940) | band 0 and band 1 at 0.4877 V (1.661 and 0.942 GHz), band 2 from 0.570 to 0.4877 V (1.412 to 0.758 GHz), band 3 from 0.570 to 0.4440 V (1.229 to 0.383 GHz) | 219 s |
| ff_hot | 6.28 (same) | 2.1287 (same) | 12.917 (same) | 0.4071 (same) | band 3 at 0.3561 V (1.567 GHz), below VL | 172 s |

The run is `signoff sim signoff/parade_tap.toml tuning --corner tt,ss_cold,ff_hot -j 2 --out /tmp/pt/tuning/final1` on commit 969c16c (schematic). The values before are from the sign-off run of 32ebb94.

The overlaps moved only through the control range. VL fell by 35.6 mV at tt and 46.2 mV at ss_cold, so VH - VL grew from 0.1812 to 0.2168 V and from 0.1110 to 0.1572 V. The least pair (bands 0 and 1) still shares 38.8 mV of VCTRL at tt and 54.9 mV at ss_cold, exactly as before, because it is bounded by curves on the 2.4 GHz clock. At ff_hot every window end is measured on the 2.4 GHz clock, so nothing moved. The failure note "Control range widened by the live follower" covers the loss at tt and ss_cold.
