# band_overlap

The specification asks that adjacent bands overlap by at least 10 % of the control range at every corner. The tuning bench judges the overlap over the windows that the band search accepts, because a lock point that the search rejects is never used. Bands 0 to 2 are accepted from the search threshold VREFSR up to VH, and band 3 from the VCTRL at which VREG reaches the RAILLO threshold VREFLO up to VH. Both thresholds are read from pt_ladder in the bench deck at the corner. The overlap of a pair is the shorter of the two VCTRL spans over which the bands give the same delays, and it is divided by the control range VH - VL. The bench prints this figure as `overlap_pct` and the overlap over the whole window VL to VH as a note.

A band whose line would stop passing edges at 2.4 GHz low in its sweep runs on a slower clock, chosen so that every stage of its predicted delay at the bottom step fits in a sixth of the period. The slower clock draws less line current, which lowers the follower's V_GS, so that band first holds VH for one step at 2.4 GHz and one at its own clock, and the rise of VREG between the two is added to every VCTRL of its curve (doc/failures/tuning-slow-clock-shifts-vreg.md). The bench prints the clock and the shift of every band.

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | First-cut band loads (1.6 fF a unit) and the tuning bench clocked at 2.8 GHz | tt: 44.3 %. ss_cold: no figure, because bands 2 and 3 passed no edge below VCTRL 0.605 V | `signoff sim signoff/parade_tap.toml tuning --corner tt` and `--corner ss_cold`, schematic |
| 2 | The tuning bench clocked at 2.4 GHz, the lowest input frequency, so that slow bands pass edges | ss_cold: no figure. Band 3 is 657 ps at VH, already longer than the 417 ps of 2.4 GHz, and gives one point in the window | `signoff sim signoff/parade_tap.toml tuning --corner ss_cold`, schematic |
| 3 | Slow bands on their own clock, referred to the 2.4 GHz line current, and the overlap judged over the windows that the search accepts (VREFSR 0.5133 V, so Δ_SR 0.1867 V at tt, from the ladder at 0.267 VDD) | tt: 18.91 % over the accepted windows (pairs 18.9, 29.1 and 38.2 %), 50.28 % over VL to VH. Clocks 2.40, 1.50, 0.95 and 0.55 GHz, shifts 0, 13.6, 30.5 and 47.1 mV. fmin 0.877 GHz, fmax 8.324 GHz | `signoff sim signoff/parade_tap.toml tuning --corner tt --out /tmp/pt/tuning/final_tt`, schematic, with the doubled stage, tap buffer, restorer and follower sizes that were in the working tree on top of 758f294 |
| 3 | The same bench at ss_cold (VREFSR 0.4876 V, so Δ_SR 0.1774 V) | No figure yet. Band 0 stopped passing edges below 0.500 V at 2.4 GHz and ran again at 1.2 GHz, where its four lowest steps held no settled edge pair. Band 1 stopped below 0.491 V at 0.60 GHz and ran again at 0.30 GHz. Band 2 ran at 0.40 GHz (shift 29.8 mV). Band 3, planned at 0.20 GHz, passed no edge on that clock even at VH, where it gave 690.7 ps at 2.4 GHz, and the run was stopped in its sweep at 0.10 GHz | `signoff sim signoff/parade_tap.toml tuning --corner ss_cold --out /tmp/pt/tuning/final_ss_cold`, schematic, same tree as the tt row |

The shift was checked at VH, where every slow band also runs at 2.4 GHz. In attempt 3 the referred curves give 178.5, 242.6 and 314.1 ps at VH for bands 1 to 3, against 176.7, 245.4 and 313.8 ps measured at 2.4 GHz. Without the shift (a development run at tt with clocks of 1.25, 1.35 and 0.55 GHz on the first-cut sizes), band 3 read 245 ps at VH and the window low end moved down by 30 mV.

## Run time

The bench spends nearly all of its CPU in the transient, at a maximum step of 2 ps. A step of 2 ps gave the same delays as 1 ps within 0.2 ps at every running step of band 0 at tt (120.6 against 120.4 ps at VH, 459.2 against 459.2 ps at 0.430 V). Each step now lasts 0.65 ns of settling, half a clock period and 1.1 times its predicted delay, in place of a fixed 1.8 ns. At tt the running steps of band 0 agree with the 1.8 ns dwell within 2 %, and the largest difference (321.1 against 327.2 ps at 0.465 V) comes from VREG still 0.8 mV above its final value after 0.65 ns.

| Run | What ran | CPU |
|---|---|---|
| Before, `signoff sim signoff/parade_tap.toml tuning --corner tt --at fin_ghz=2.4` | Four sweeps of 10 steps at 2.4 GHz, 1 ps, 1.8 ns a step | 767 s |
| After, attempt 3 at tt | Band 0 at 2 ps (100 s), band 1 at 2 ps (120 s), bands 2 and 3 at 2 ps until they stopped with "timestep too small", then again at 1 ps (207 s and 254 s) | 919 s |

The slow bands take longer than the aim of about 300 s a corner, because their steps must hold delays of up to 2 ns and because their 2 ps sweeps stop (doc/failures/tuning-slow-band-timestep.md) and are repeated at 1 ps. A development run at tt in which no sweep stopped took 416 s.

## Open at ss_cold

Three things keep the bench from a figure at ss_cold. A band swept again at half the clock keeps step lengths sized for at most 1.33 periods, so steps whose delay is longer hold no settled pair. After the clock drops, VREG rises only through the follower's small current, and at 0.30 GHz the step at VH on the slow clock read 0.4014 V where the trend of the lower steps points to about 0.41 V, which would understate the shift. The 2 ps sweeps of slow bands stop and are repeated at 1 ps, which more than doubles their CPU. The next attempt sizes the repeated sweep from the delays of the first, lengthens the settling of the first slow step, and looks for the cause of the stopped sweeps before the CPU is budgeted again.

## Attempt 3 taken out

The bench of attempt 3 gave no figure at ss_cold and took more CPU than the bench before it (919 s at tt against 767 s), so it was taken out again before the sign-off run. The tuning bench is back to four band sweeps on the 2.4 GHz clock, judged over the whole window VL to VH, and it gives no figure at ss_cold, where band 3 is longer than the period at VH. The next attempt keeps the 2.4 GHz sweeps and adds, for such a band only, a sweep on a clock slow enough for its whole window, referred to the 2.4 GHz line current as above.

## Time step of the 2.4 GHz sweeps

The four band sweeps on the 2.4 GHz clock now run at a maximum step of 2 ps. At ss_cold, on the line sized for matching, the same bench at 1 ps and at 2 ps gave the same figures within a tenth of a percent (fmin 1.3981 and 1.3981 GHz, fmax 4.4755 and 4.4738 GHz, overlap of bands 0 and 1 26.7 % and of bands 1 and 2 15.7 % in both, band 3 one point in the window in both) for 691 s and 359 s of CPU (`signoff sim signoff/parade_tap.toml tuning --corner ss_cold`, schematic, at 1 ps on commit 5a70f8d and at 2 ps on a copy of it). The stopped sweeps of attempt 3 were on slower clocks.
