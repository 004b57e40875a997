# Bench CPU

The ripple, interpolator, monitor and power benches start every point at the line's lock point, and the ripple bench's 3.2 GHz point also at the lowest lock that the search allows. Both come from the lock search in `python/parade_tap/lockpoint.py`, which every bench runs in its own run.

## Lock table

For a while the lock points were kept in a committed lock table (`model/lock_points.toml`, written by `tools/lock_table.py` from full searches), and a bench only confirmed its table point with one to three line runs. The table was a result stored by an earlier run, which no bench may read, so it was removed together with its generator and its tests. The search below replaced it.

## Lock search without a table

The search reads the ladder thresholds (VREFSR, VREFLO, VREFHI) and then band 0 at VREFSR at the input clock. When band 0 is shorter than the period, the band to confirm is the first whose delay, scaled from that of band 0 by a ratio of 1.4 a band, reaches the period, or band 3 when none does. The bands are ordered by their delay at the threshold, so a band is accepted when its own reading is not shorter than the period and the reading of the band below it is. Otherwise the search moves a band down or up and reads again. Readings that break the order stop the search with an error. Two later rules skip runs whose outcome earlier runs already fix, and each run starts its operating point from an earlier run of the same search (section "Lock search" below).

In the accepted band every run at the input clock counts, including those that set VREG to VREFLO for band 3. While no run has a delay, the first step goes where the band below, scaled by the same ratio, reaches the period, and the secant continues to 1 ps. The lowest lock reuses every run of the lock search. A band under one that is faster than the input range at VREFSR at the input clock is not run, and a lock on the longest period is searched only until a run longer than the period reads a VREG above the lowest candidate so far.

You run the search alone with

    signoff sim tools/lock_search.toml lock_search --corner tt,ss_cold,ff_hot --at fin_ghz=2.4,3.2 -j 2 --out RUN

which prints both results with their line runs and CPU and writes nothing that another run reads.

The three searches below ran on the schematic with two points at a time. The full search and the table confirmation ran on a copy of a2779e1, the full search with the table moved out of the copy (RUN /tmp/pt/lock/fullsearch and /tmp/pt/lock/table). The short search ran on a copy of 0a2150c (RUN /tmp/pt/lock/short2). Each cell gives the line runs and the CPU in seconds (process time and ngspice children).

| Point | Full search, lock point | Full search, with lowest lock | Table, lock point | Table, with lowest lock | Short search, lock point | Short search, with lowest lock |
|---|---|---|---|---|---|---|
| tt, 2.4 GHz | 6, 41 | 7, 48 | 2, 13 | 3, 19 | 5, 35 | 6, 41 |
| tt, 3.2 GHz | 4, 24 | 9, 59 | 2, 14 | 3, 21 | 4, 25 | 7, 46 |
| ss_cold, 2.4 GHz | 4, 35 | 4, 35 | 1, 9 | 1, 9 | 4, 33 | 4, 33 |
| ss_cold, 3.2 GHz | 5, 40 | 9, 74 | 1, 9 | 2, 17 | 5, 42 | 9, 77 |
| ff_hot, 2.4 GHz | 8, 55 | 12, 82 | 2, 13 | 2, 13 | 6, 41 | 6, 41 |
| ff_hot, 3.2 GHz | 9, 53 | 15, 94 | 2, 13 | 3, 21 | 8, 51 | 13, 85 |

The short search found the band, flag and clock of the full search at every point. Its lock VCTRL lay within 0.13 mV of the full search (0.53728 against 0.53741 V at tt and 2.4 GHz, 0.49455 against 0.49442 V at ff_hot and 3.2 GHz, 0.03 mV or less elsewhere), and its lowest lock VCTRL within 0.05 mV.

The lock point alone costs 32 runs and 227 s over the six points against 36 runs and 248 s for the full search, and 10 runs and 71 s for the table. The savings come from band 3, where band 1 needs no reading and the runs at VREFLO count toward the lock, and from the lowest lock, which stops a band 2 lock at tt after one run. A point with only a lock point therefore costs about 26 s more than with the table, and a ripple point at 3.2 GHz, with its lowest lock, about 25 to 65 s more. At the 18 lock points and 3 lowest locks of the sign-off run that is about 9 core-minutes.

The rest of the search is the secant in the accepted band. A reading with no arrival at the threshold (a delay above about 1.2 periods, as at ss_cold) gives no slope, so the search needs three or four runs after it. The band ratio ranged from about 1.13 (band 2 to band 3 at ff_hot, extrapolated along band 3) to 1.58 (band 0 to band 1 at tt), so the first step it aims misses by up to 35 mV at ff_hot and 3.2 GHz.

## Ripple runs

The ripple bench compares a copy of the line with 20 mV pp of 100 MHz on VDD against a quiet copy in one deck, at the lock point and at the lowest lock. Almost 90 % of the time points sit at the 2 ps maximum step, so the CPU of a ripple run follows its length. The step was kept, because a 4 ps step had moved the figure by 0.24 ps in the bench's own step study.

The window was cut from one ripple period (10 ns) to 6.5 ns. In a full-period run at the tt lock point and 3.2 GHz (the lock deck of the tt reference below, rerun with `ngspice -b` in /tmp/pt/lockfast/phase to keep its waveform), the added jitter followed VDD with 0.43 ns of delay and an inverted sign (trough 2.93 ns and peak 7.93 ns after the start, with VDD at its peak at 2.5 ns). The ripple source now starts at a phase of 43.2 degrees, so that VDD peaks 0.3 ns into the window and both extremes of the added jitter fall inside it for any delay from -0.1 to 1.0 ns. The bench fits a 100 MHz sine to the edge shifts on every run and fails when the fitted peak or trough lies within 0.1 ns of an end of the window. The run also stops 0.3 clock periods after the window in place of 1.2, because no edge may move by more than a quarter period. The run length fell from 11.4 ns to about 7.6 ns.

## CPU a point

Every run is a schematic run with `signoff sim ... -j 1` on the shared machine, and the CPU is the bench's own note (process time and ngspice children). Other runs shared the cores throughout, so the tt 3.2 GHz reference took 507 s here against 408 s in the CI run of 0feb95b. For part of the ss_cold reference a second deck of this work ran beside it.

| Point | Lock search | Ripple runs | CPU | added_pp_ps (lock point, lowest lock) | Run |
|---|---|---|---|---|---|
| tt, 3.2 GHz, before | full search, 9 line runs | 2 of 11.4 ns | 507 s | 1.632 (1.406, 1.632) | `signoff sim signoff/parade_tap.toml ripple --corner tt --at fin_ghz=3.2 --out /tmp/pt/lockfast/before_tt32 -j 1` |
| ss_cold, 3.2 GHz, before | full search, 9 line runs | 2 of 11.4 ns | 559 s | 2.192 (1.685, 2.192) | `signoff sim signoff/parade_tap.toml ripple --corner ss_cold --at fin_ghz=3.2 --out /tmp/pt/lockfast/before_ss32 -j 1` |
| tt, 3.2 GHz, after | table, 3 line runs | 2 of 7.9 ns (1.2-period tail) | 325 s | 1.627 (1.400, 1.627) | `signoff sim signoff/parade_tap.toml ripple --corner tt --at fin_ghz=3.2 --out /tmp/pt/lockfast/after_tt32 -j 1` |
| ss_cold, 3.2 GHz, after | table, 2 line runs | 2 of 7.9 ns (1.2-period tail) | 292 s | 2.184 (1.679, 2.184) | `signoff sim signoff/parade_tap.toml ripple --corner ss_cold --at fin_ghz=3.2 --out /tmp/pt/lockfast/after_ss32 -j 1` |
| ff_hot, 2.4 GHz, after | table, 2 line runs | 1 of 7.6 ns, the lowest lock is the lock point | 172 s | 1.694 (1.694, 1.694) | `signoff sim signoff/parade_tap.toml ripple --corner ff_hot --at fin_ghz=2.4,3.2 --out /tmp/pt/lockfast/after_ff -j 1` |
| ff_hot, 3.2 GHz, after | table, 3 line runs | 2 of 7.6 ns | 310 s | 1.690 (1.218, 1.690) | the same |
| tt, 3.2 GHz, after, with the pump of 00bf644 | table, 3 line runs | 2 of 7.6 ns | 292 s | 1.636 (1.407, 1.636) | `signoff sim signoff/parade_tap.toml ripple --corner tt --at fin_ghz=3.2 --out /tmp/pt/lockfast/final_tt32 -j 1` |
| tt, 2.4 GHz, after, with the pump of 00bf644 | table, 3 line runs | 2 of 7.6 ns | 291 s | 1.771 (1.771, 1.644) | `signoff sim signoff/parade_tap.toml ripple --corner tt --at fin_ghz=2.4 --out /tmp/pt/lockfast/after_tt24 -j 1` |

At the same point the figure moved by -0.005 ps at tt and -0.008 ps at ss_cold, within the 0.1 ps allowed. The last tt run at 3.2 GHz had the pump of 00bf644, whose idle copy sits on VCTRL in both line copies, and gave +0.004 ps against the reference. At tt and 2.4 GHz the CI run of 0feb95b gave 1.780 (1.780, 1.646) with the full period, against 1.771 (1.771, 1.644) here. The shorter tail leaves the waveform up to the end of the window unchanged, and the same tt waveform read with both tails gave the same 41 edges and the same figure. The fitted extremes lay 0.71 to 1.00 ns and 5.71 to 6.00 ns into the window at the nine runs read (lock point and lowest lock at tt 2.4 GHz and at tt, ss_cold and ff_hot 3.2 GHz, and the single point at ff_hot 2.4 GHz), so the ss_cold lowest lock has the least room, 0.4 ns, before the check fails.

The lock search fell from 9 line runs (about 110 s) to 2 or 3 runs (about 35 s). The aim of 200 s a point is still missed at every point with two ripple runs, by about 100 s, because each ripple run costs 130 to 145 s. Only a longer maximum step or a deck without the quiet copy would halve that. Neither was tried, because a longer step moves the figure by more than 0.1 ps and the quiet copy is what cancels the VCTRL drift of up to 0.8 mV over a run. ss_cold at 2.4 GHz was not run after the change. Its single point is the ss_cold lowest lock, which the ss_cold 3.2 GHz run read.

The interpolator and monitor benches call the same lock point, so each of their points now starts with 2 or 3 line runs in place of 6 to 12. Their CPU after the change was not measured here. The spacing bench finds its lock from its own sweep and does not use the table.

## Sign-off run

In the CI run of 9e49ce2, with the spacing and monitor benches back in the sign-off configuration and the interp bench outside it, the whole run took 151 core-minutes and 23 minutes of wall time on 8 cores. The benches took, a point:

| Bench | CPU a point | Aim |
|---|---|---|
| loop | 364 to 422 s | 300 s |
| ripple | 159 to 339 s | 200 s |
| spacing, with every load of pt_dll | 291 to 391 s | 300 s |
| monitor | 136 to 175 s | 220 s |
| tuning | 197 to 216 s a corner | 300 s |
| model | 156 to 230 s a corner | |

The interp bench took 287 to 387 s a point in `signoff sim benches/outside_ci.toml interp` on 89a5540, and with it the run would come to about 185 core-minutes, too close to the limit of 200 to run.

## Cuts before the crossed points

The sign-off run of 9e49ce2 took 151 core-minutes against the CI limit of 200. The two crossed loop points (about 7 core-minutes each), the flow with its fault (10 to 20) and the interp and power benches (about 40) are still to come, so the run has to lose 25 to 30 core-minutes first. The cuts below were made in the model fit, the ripple bench and the spacing bench. The loop, model and logic benches each run the model fit, so a sign-off run fits a corner ten times.

### Model fit

The fit's decks now run at a longer maximum step: the line and settle decks at 4 ps in place of 2 ps, and the interpolator and phase detector decks at 2 ps in place of 1 ps, with the interpolator deck stopped after 4.3 periods in place of 5.2 (its last CKOUT edge comes at about 3.7 periods at 2.4 GHz). The bands, steps, dwell times and windows of the line deck are unchanged, because the band curves are what the band search, the preset and the model read.

| Corner | Fit CPU, old decks | Fit CPU, new decks | Line deck, old and new |
|---|---|---|---|
| tt | 140.6 s | 93.5 s | 73.0 s, 44.1 s |
| ss_cold | 131.3 s | 100.1 s | 68.2 s, 44.1 s |
| ff_hot | 133.0 s | 98.5 s | 72.8 s, 55.3 s |

Both columns come from `python3 -m model.fit --corner CORNER --folder /tmp/pt/cpu/FOLDER`, on a copy of 5bcccdd (FOLDER fit0_CORNER) and on the same copy with the decks of 0e461bc (fit2_CORNER), one after the other on one core. Inside the benches the new fit took 88.6 to 135.7 s (the `fit: CORNER fitted in` line of the loop and model logs below), the most on the busiest machine.

Against the old decks, at all three corners:

| Parameter | Largest change | Tolerance |
|---|---|---|
| band-curve delay, every running step | 1.73 % (tt band 0 at 0.508 V, 315.7 to 321.1 ps) | 2 % |
| band-curve VREG, every step | 0.48 mV (ff_hot) | 0.5 mV |
| pfd_offset_s, overlap_s, blind_s, reg_pole_hz, t_r_s, ck_to_p0_s, interp_delay_s, follower_shift_v, follower_shift_slope_v | 1.29 % (overlap_s at ff_hot) | 1.5 % |
| pump curves, c_loop_f, leak_a, ladder thresholds, preset_vctrl_v, t_start_s | none, the decks are unchanged | exact |
| model bandwidth at the nine input frequencies | 0.39 MHz | 0.5 MHz |
| lock VCTRL of the accepted band at the nine input frequencies | 0.17 mV, in the same band everywhere | 0.2 mV |

The line deck times each stage from the first tap crossing in its window, rising or falling, so a crossing that lies close to the window's start can change edge with the step, and the largest delay change is most likely such a case: a 3 ps line deck moved the same delay by 5.4 ps too, while every other step moved by -0.8 to +1.2 ps.

The model bench on the new decks gave 84.3 and 103.5 MHz at tt, 63.8 and 99.9 MHz at ss_cold and 77.1 and 105.4 MHz at ff_hot (model.bw_min_mhz and bw_max_mhz), a lock time of 0.743 µs at tt and ff_hot and 0.517 µs at ss_cold, and no harmonic lock at tt and ff_hot. At ss_cold it counted 7 harmonic locks, all of them starts forced into bands 1 to 3 at 3.1 and 3.2 GHz, which the start cases of 5088c83 added. The same bench with the old decks on the same commit counted 8 (`modelold_ss_cold`), so the harmonic locks do not come from the decks. With the planted fault cloop_decade_small the model bench at tt gave bw_max_mhz = 1600, so model_bandwidth_high still catches it (`fault_cloop_tt`, the fault's patch applied to the copy). The lock table's fingerprint covers the cells and the lock search settings, not the fit decks, so the table still applies.

### Ripple runs

The lowest lock that the search allows belongs to the corner, not to the input frequency, so only the 3.2 GHz point runs it now, beside its own lock point, and the 2.4 GHz point runs its lock point alone. Each log says which (`note: this point carries the corner's lowest lock for both input frequencies`, or `note: the corner's lowest lock is carried by the 3.2 GHz point`). At 3.2 GHz the lowest lock was already the worse of the two at every corner, and at ss_cold and ff_hot and 2.4 GHz the lowest lock is the 2.4 GHz lock point itself, so no figure moved:

| Point | added_pp_ps before | added_pp_ps after | Ripple runs after |
|---|---|---|---|
| tt, 2.4 GHz | 1.7610 (lock point) | 1.7610 | 1 (2 before) |
| tt, 3.2 GHz | 1.6266 (lowest lock) | 1.6266 | 2 |
| ss_cold, 2.4 GHz | 2.1833 (lock point) | 2.1833 | 1 |
| ss_cold, 3.2 GHz | 2.1841 (lowest lock) | 2.1841 | 2 |
| ff_hot, 2.4 GHz | 1.6945 (lock point) | 1.6945 | 1 |
| ff_hot, 3.2 GHz | 1.6902 (lowest lock) | 1.6902 | 2 |

Only the tt point at 2.4 GHz loses a ripple run (about 140 s) and a line run, because at ss_cold and ff_hot one run already served both.

### Spacing runs

Two cuts of the warm runs were tried and neither was kept.

- A lead of 0.2 of a period ahead of the measured P0 edge in place of 0.4 would have cut each warm run by about a ninth. At tt and 2.4 GHz it moved single spacings by up to 0.53 ps (doc/failures/cpu-spacing-warm-start.md).
- A maximum step of 2.5 or 3 ps in place of 2 ps would have cut the time points by 19 or 31 %. Run again at 2.5 and 3 ps, the first warm run of seed 1 at tt and 2.4 GHz moved its pump charge from +0.320 to +0.307 and +0.306 fC, which shifts the lock by about 0.16 ps at 0.08 fC/ps (`ngspice -b` on copies of that run's deck in /tmp/pt/cpu/warm).

A warm run spends 7 of its 1468 Newton iterations on the operating point, so a better start guess for it gains nothing, and the transient takes 403 points at 3.6 iterations each. The bench therefore costs what it did. It now goes on past a seed that fails, leaves that seed out of every figure with a note, and counts only the seeds that locked in spacing.samples. It also prints spacing.static_error_ps, the worst magnitude over the seeds of the restored D - T at each seed's lock, which the bench already computed for the wrap spacing.

### Crossed loop points

The loop bench ran once at each crossed point, with the fit on the new decks and the corner's header carrying the crossed spreads, so the fit and the band choice see them too.

| Point | Fit | Model bandwidth, cycles | loop.locked | loop.bandwidth_mhz | CPU |
|---|---|---|---|---|---|
| ss_cold, 2.4 GHz, rspread = cspread = 0.8 (band 0, ICP 2) | 124.5 s | 332.0 MHz, 39 | 0 | none | 318 s |
| ff_hot, 3.2 GHz, rspread = cspread = 1.2 (band 3, ICP 2) | 126.2 s | 23.8 MHz, 88 | 0 | 26.1 | 512 s |

The runs are `signoff sim signoff/parade_tap.toml loop --corner ss_cold --at fin_ghz=2.4 --at rspread=0.8 --at cspread=0.8 -j 1 --out /tmp/pt/cpu/crossed_fast` and `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=3.2 --at rspread=1.2 --at cspread=1.2 -j 1 --out /tmp/pt/cpu/crossed_slow` on a copy of 5088c83. At the fast point D - T still swung from -4.89 to -1.48 ps over the last 20 periods, so the lock check failed, and the settling after PDEN started only 0.55 ps from lock, so the log says `bandwidth not measured: the settling starts -0.55 ps from lock, too small to fit` and the bench prints no bandwidth. At the slow point the step came at cycle 80, the bench's limit, while D - T still swung from -1.31 to +1.40 ps, and the bandwidth of 26.1 MHz is the one fitted to that run's settling. Both rows need the loop gain held over the passive spreads, which is circuit work.

### CPU a point

Every figure is the bench's own CPU note (process time and ngspice children) on the shared machine. The "before" runs are the sign-off run of 5bcccdd (`signoff run signoff/parade_tap.toml -j 6` on a copy in /tmp/base, results in /tmp/base/build/signoff/parade_tap), in which the loop and model benches stopped at import (doc/failures/cpu-baseline-no-scipy.md), so their "before" is the CI run of 9e49ce2. The "after" runs are `signoff sim signoff/parade_tap.toml BENCH --corner CORNER --at fin_ghz=F -j 1 --out /tmp/pt/cpu/RUN` on a copy of 5088c83, three at a time beside the flow and other benches, and the spacing bench, whose runs did not change, read 16 to 34 % more CPU there than in the sign-off run.

| Bench | When | tt 2.4 GHz | tt 3.2 GHz | ss_cold 2.4 GHz | ss_cold 3.2 GHz | ff_hot 2.4 GHz | ff_hot 3.2 GHz | Run |
|---|---|---|---|---|---|---|---|---|
| loop | before | 398 | 364 | 409 | 422 | 391 | 419 | CI 9e49ce2 |
| loop | after | 352 | 302 | 373 | 431 | 431 | 393 | sim 5088c83, RUN loop_tt24, loop_tt32, loopn_ss_cold, loopn_ff_hot |
| loop, old decks, side by side | before | | 496 | | | | | sim 5088c83 with the decks of 5bcccdd, RUN loopn_ab_old |
| loop, new decks, side by side | after | | 415 | | | | | sim 5088c83, RUN loopn_ab_new |
| ripple | before | 323 | 358 | 164 | 282 | 147 | 268 | base 5bcccdd |
| ripple | after | 151 | 338 | 149 | 338 | 165 | 308 | sim 5088c83, RUN ripple_tt24, ripple_tt32, ripple_ssff |
| spacing | before | 363 | 305 | 388 | 338 | 409 | 325 | base 5bcccdd |
| spacing | after, no change | 435 | 354 | 520 | 398 | 517 | 408 | sim 5088c83, RUN spacing_CORNER_24 and _32 |
| monitor | before, not changed | 176 | 143 | 165 | 137 | 166 | 141 | base 5bcccdd |

| Bench | When | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| model fit alone | before | 140.6 | 131.3 | 133.0 | fit 5bcccdd, /tmp/pt/cpu/fit0_CORNER |
| model fit alone | after | 93.5 | 100.1 | 98.5 | fit with the decks of 0e461bc, /tmp/pt/cpu/fit2_CORNER |
| model | before | 230 | 156 | 184 | CI 9e49ce2 |
| model | after | 165 | 101 | 121 | sim 5088c83, RUN model_CORNER |
| logic (fit at tt) | before | 134 | | | base 5bcccdd |
| tuning, not changed | before | 237 | 224 | 222 | base 5bcccdd |

Run one after the other, the loop points carry no useful difference from the CI figures, because of that load. Run side by side at tt and 3.2 GHz, the point took 415 s with the new decks and 496 s with the old ones (fit 136 and 198 s, transient 278 and 297 s), with the same figures to 0.002 ps and 0.01 MHz and a model error of 135.3 against 136.0 %. What the cuts remove can be counted from the parts: about 40 s of fit at each of the six loop points, the three model corners and the logic bench (about 7 core-minutes), and one ripple run and one line run at tt and 2.4 GHz (about 2.5 core-minutes). That is about 10 core-minutes, which brings the sign-off run of 9e49ce2 from 151 to about 141 core-minutes, short of the 121 to 126 core-minutes that would leave room for the benches still to come. With the two crossed points (about 14 core-minutes, below) and the flow the run would come to about 165 to 175 core-minutes. The spacing bench (35 core-minutes in the sign-off run) is the largest left, and its warm runs cannot be shortened without a start state closer to each seed's own.

## Sign-off runs with the crossed points and the flow

The first `.ci/run` with the crossed loop points, the flow and its fault, on a clean clone of 03d588a with an empty HOME ("CI 03d588a"), ran `signoff run` on all eight cores and printed 215 core-minutes and 31 minutes of wall time, over the limit of 200, so that run failed. Every bench point there took more CPU than the same point in the earlier runs above. The same spacing point (tt, 3.2 GHz, unchanged code) took 443 s in that run, 386 s alone a few minutes later, and 443 s for the code of 03d588a and 449 s for that of 5bcccdd run side by side ten minutes after that, against 305 s in the baseline run of 5bcccdd in the morning. The CPU of a point on this machine therefore moves by up to a third with the load of the host, whatever this project runs beside it.

The cut that followed is KLU. Every transistor deck except the pump and cloop decks of the model fit asks for it, and a deck that stops with KLU at its operating point or with a time step too small runs once more on the default solver (doc/failures/cpu-klu-operating-point.md). A ripple run at tt and 3.2 GHz gave 1.401150 ps with KLU and 1.401149 ps without, in 137 s against 180 s of CPU. The lock table was generated again with the KLU search settings, which are part of its fingerprint, and its points moved by less than 1e-7 V and 1e-6 ps. The sign-off run of b1d4067 ("CI b1d4067", `.ci/run` on a clean clone with an empty HOME, `signoff run -j 4`) gave every figure of CI 03d588a to the last printed digit, with 160 core-minutes and 44 minutes of wall time. In that run seven model-fit decks (settle_low at tt in the loop, model and logic benches, interp_delay at ff_hot in the loop and model benches) and one tuning deck (band3_held at tt) stopped with KLU and ran again on the default solver.

The tables below are written by `python3 tools/bench_cpu.py RUN` from the logs of each run, with each fault's reruns named after the fault. The divider and reset benches print no CPU.

### CI 03d588a (215 core-minutes in all)

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow | 1 | tt 327 | 5.5 |
| logic | 1 | tt 117 | 1.9 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 535, ff_hot_fin_ghz_2.4 432, ff_hot_fin_ghz_3.2 444, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 333, ss_cold_fin_ghz_2.4 460, ss_cold_fin_ghz_3.2 474, tt_fin_ghz_2.4 408, tt_fin_ghz_3.2 384 | 57.8 |
| model | 3 | ff_hot 133, ss_cold 118, tt 226 | 8.0 |
| monitor | 6 | ff_hot_fin_ghz_2.4 234, ff_hot_fin_ghz_3.2 193, ss_cold_fin_ghz_2.4 218, ss_cold_fin_ghz_3.2 182, tt_fin_ghz_2.4 234, tt_fin_ghz_3.2 194 | 20.9 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 190, ff_hot_fin_ghz_3.2 387, ss_cold_fin_ghz_2.4 206, ss_cold_fin_ghz_3.2 382, tt_fin_ghz_2.4 193, tt_fin_ghz_3.2 455 | 30.2 |
| spacing | 6 | ff_hot_fin_ghz_2.4 552, ff_hot_fin_ghz_3.2 459, ss_cold_fin_ghz_2.4 526, ss_cold_fin_ghz_3.2 444, tt_fin_ghz_2.4 495, tt_fin_ghz_3.2 443 | 48.6 |
| tuning | 3 | ff_hot 269, ss_cold 259, tt 252 | 13.0 |
| model (cloop_decade_small) | 3 | ff_hot 137, ss_cold 128, tt 221 | 8.1 |
| divider (div8_third_stage_clock) | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 341 | 5.7 |
| logic (logic_search_same_band) | 1 | tt 122 | 2.0 |
| all that print their CPU | 39 | | 201.8 |

### CI b1d4067 (160 core-minutes in all)

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow | 1 | tt 276 | 4.6 |
| logic | 1 | tt 96 | 1.6 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 399, ff_hot_fin_ghz_2.4 361, ff_hot_fin_ghz_3.2 352, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 264, ss_cold_fin_ghz_2.4 359, ss_cold_fin_ghz_3.2 374, tt_fin_ghz_2.4 369, tt_fin_ghz_3.2 349 | 47.1 |
| model | 3 | ff_hot 102, ss_cold 91, tt 165 | 6.0 |
| monitor | 6 | ff_hot_fin_ghz_2.4 155, ff_hot_fin_ghz_3.2 122, ss_cold_fin_ghz_2.4 146, ss_cold_fin_ghz_3.2 138, tt_fin_ghz_2.4 156, tt_fin_ghz_3.2 124 | 14.0 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 125, ff_hot_fin_ghz_3.2 210, ss_cold_fin_ghz_2.4 124, ss_cold_fin_ghz_3.2 248, tt_fin_ghz_2.4 111, tt_fin_ghz_3.2 239 | 17.6 |
| spacing | 6 | ff_hot_fin_ghz_2.4 426, ff_hot_fin_ghz_3.2 335, ss_cold_fin_ghz_2.4 441, ss_cold_fin_ghz_3.2 366, tt_fin_ghz_2.4 407, tt_fin_ghz_3.2 346 | 38.7 |
| tuning | 3 | ff_hot 226, ss_cold 197, tt 227 | 10.8 |
| model (cloop_decade_small) | 3 | ff_hot 105, ss_cold 88, tt 166 | 6.0 |
| divider (div8_third_stage_clock) | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 259 | 4.3 |
| logic (logic_search_same_band) | 1 | tt 95 | 1.6 |
| all that print their CPU | 39 | | 152.4 |

The 160 core-minutes leave about 40 for the interp and power benches within the limit of 200, with no margin for a slower host. A last `.ci/run` on a clean clone of 32ebb94, which changes only documents, the pending reasons and the CPU print of .ci/run, gave the same values.csv in 139 core-minutes and 38 minutes of wall time.

## Sign-off run with the interp and power benches

CI 48f57b8 (`.ci/run` on a clean clone with an empty HOME, `signoff run -j 4`, no other work on the machine) is the first sign-off run with the interp and power benches, the search of each bench's own lock point in place of the lock table, the tuning bench on the live follower and the pump-capacitor fault judged at tt alone. It printed 197 core-minutes and 51 minutes of wall time, within the limit of 200 by 3. Against CI b1d4067 the ripple bench took 7.5 core-minutes more and the monitor bench 4.6 more, most of it the lock search, which costs 4 to 9 line runs a point and 7 to 13 with the lowest lock. The interp bench took 32.1 core-minutes and the power bench 171 s. The loop points took less than in the two runs before, 218 to 349 s, which is the load of the host and not a change of the bench.

### CI 48f57b8 (197 core-minutes in all)

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow | 1 | tt 330 | 5.5 |
| interp | 6 | ff_hot_fin_ghz_2.4 365, ff_hot_fin_ghz_3.2 327, ss_cold_fin_ghz_2.4 338, ss_cold_fin_ghz_3.2 311, tt_fin_ghz_2.4 327, tt_fin_ghz_3.2 256 | 32.1 |
| logic | 1 | tt 99 | 1.6 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 349, ff_hot_fin_ghz_2.4 304, ff_hot_fin_ghz_3.2 284, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 218, ss_cold_fin_ghz_2.4 294, ss_cold_fin_ghz_3.2 334, tt_fin_ghz_2.4 282, tt_fin_ghz_3.2 288 | 39.2 |
| model | 3 | ff_hot 136, ss_cold 121, tt 193 | 7.5 |
| monitor | 6 | ff_hot_fin_ghz_2.4 198, ff_hot_fin_ghz_3.2 175, ss_cold_fin_ghz_2.4 200, ss_cold_fin_ghz_3.2 171, tt_fin_ghz_2.4 213, tt_fin_ghz_3.2 160 | 18.6 |
| power | 1 | tt_fin_ghz_3.2 171 | 2.8 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 164, ff_hot_fin_ghz_3.2 302, ss_cold_fin_ghz_2.4 191, ss_cold_fin_ghz_3.2 346, tt_fin_ghz_2.4 181, tt_fin_ghz_3.2 325 | 25.1 |
| spacing | 6 | ff_hot_fin_ghz_2.4 452, ff_hot_fin_ghz_3.2 366, ss_cold_fin_ghz_2.4 368, ss_cold_fin_ghz_3.2 351, tt_fin_ghz_2.4 347, tt_fin_ghz_3.2 300 | 36.4 |
| tuning | 3 | ff_hot 183, ss_cold 230, tt 200 | 10.2 |
| model (cloop_decade_small) | 1 | tt 196 | 3.3 |
| divider (div8_third_stage_clock) | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 303 | 5.0 |
| logic (logic_search_same_band) | 1 | tt 108 | 1.8 |
| all that print their CPU | 44 | | 189.3 |

A second `.ci/run` on a clean clone of 31002c2 ("CI 31002c2"), which adds the time-outs of the interp and power benches at three times their CPU above and the documents of CI 48f57b8, gave the same values.csv in 176 core-minutes and 45 minutes of wall time, again with nothing else on the machine. The README's table is written from it.

### CI 31002c2 (176 core-minutes in all)

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow | 1 | tt 262 | 4.4 |
| interp | 6 | ff_hot_fin_ghz_2.4 299, ff_hot_fin_ghz_3.2 253, ss_cold_fin_ghz_2.4 301, ss_cold_fin_ghz_3.2 255, tt_fin_ghz_2.4 304, tt_fin_ghz_3.2 240 | 27.5 |
| logic | 1 | tt 91 | 1.5 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 412, ff_hot_fin_ghz_2.4 279, ff_hot_fin_ghz_3.2 343, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 274, ss_cold_fin_ghz_2.4 272, ss_cold_fin_ghz_3.2 298, tt_fin_ghz_2.4 282, tt_fin_ghz_3.2 265 | 40.4 |
| model | 3 | ff_hot 98, ss_cold 91, tt 158 | 5.8 |
| monitor | 6 | ff_hot_fin_ghz_2.4 161, ff_hot_fin_ghz_3.2 145, ss_cold_fin_ghz_2.4 159, ss_cold_fin_ghz_3.2 144, tt_fin_ghz_2.4 156, tt_fin_ghz_3.2 120 | 14.8 |
| power | 1 | tt_fin_ghz_3.2 130 | 2.2 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 125, ff_hot_fin_ghz_3.2 250, ss_cold_fin_ghz_2.4 121, ss_cold_fin_ghz_3.2 266, tt_fin_ghz_2.4 123, tt_fin_ghz_3.2 222 | 18.4 |
| spacing | 6 | ff_hot_fin_ghz_2.4 376, ff_hot_fin_ghz_3.2 288, ss_cold_fin_ghz_2.4 384, ss_cold_fin_ghz_3.2 303, tt_fin_ghz_2.4 408, tt_fin_ghz_3.2 343 | 35.0 |
| tuning | 3 | ff_hot 184, ss_cold 229, tt 204 | 10.3 |
| model (cloop_decade_small) | 1 | tt 161 | 2.7 |
| divider (div8_third_stage_clock) | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 252 | 4.2 |
| logic (logic_search_same_band) | 1 | tt 92 | 1.5 |
| all that print their CPU | 44 | | 168.7 |

## Runs with the crossing rows

A `.ci/run` of 703ebad on a clean clone with an empty HOME, started while the crossings study and a model run used six more cores, gave the values.csv of CI 31002c2 in 185 core-minutes and 48 minutes of wall time. The commit 020a8bc adds the model rows at the two temperature crossings (model_bandwidth_hot_slow, model_bandwidth_cold_fast and lock_time_cold_fast, two model points of 218 and 112 s below) and the bench mends of the crossings study. Its `.ci/run` on a clean clone with an empty HOME and nothing else on the machine ("CI 020a8bc") gave the same figures and the two new rows, SIGNOFF OPEN with all four faults caught, but printed 237 core-minutes and 61 minutes of wall time, over the limit of 200, so that run failed. Every bench point took 20 to 46 % more CPU than the same point in CI 31002c2 (the interp point at tt and 2.4 GHz 445 s against 304 s) although the decks of those points did not change. The cause was not measured; the host's speed moved the CPU of a point by up to a third in the runs recorded above as well.

### CI 020a8bc (237 core-minutes in all)

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow | 1 | tt 320 | 5.3 |
| interp | 6 | ff_hot_fin_ghz_2.4 483, ff_hot_fin_ghz_3.2 383, ss_cold_fin_ghz_2.4 439, ss_cold_fin_ghz_3.2 376, tt_fin_ghz_2.4 445, tt_fin_ghz_3.2 348 | 41.2 |
| logic | 1 | tt 112 | 1.9 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 454, ff_hot_fin_ghz_2.4 354, ff_hot_fin_ghz_3.2 378, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 301, ss_cold_fin_ghz_2.4 341, ss_cold_fin_ghz_3.2 388, tt_fin_ghz_2.4 354, tt_fin_ghz_3.2 328 | 48.3 |
| model | 5 | ff_hot 130, ff_hot_temp_-40 218, ss_cold 100, ss_cold_temp_125 112, tt 204 | 12.8 |
| monitor | 6 | ff_hot_fin_ghz_2.4 220, ff_hot_fin_ghz_3.2 183, ss_cold_fin_ghz_2.4 228, ss_cold_fin_ghz_3.2 210, tt_fin_ghz_2.4 258, tt_fin_ghz_3.2 177 | 21.3 |
| power | 1 | tt_fin_ghz_3.2 154 | 2.6 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 171, ff_hot_fin_ghz_3.2 373, ss_cold_fin_ghz_2.4 192, ss_cold_fin_ghz_3.2 392, tt_fin_ghz_2.4 169, tt_fin_ghz_3.2 327 | 27.1 |
| spacing | 6 | ff_hot_fin_ghz_2.4 515, ff_hot_fin_ghz_3.2 386, ss_cold_fin_ghz_2.4 508, ss_cold_fin_ghz_3.2 440, tt_fin_ghz_2.4 445, tt_fin_ghz_3.2 390 | 44.7 |
| tuning | 3 | ff_hot 230, ss_cold 283, tt 267 | 13.0 |
| model (cloop_decade_small) | 1 | tt 201 | 3.4 |
| divider (div8_third_stage_clock) | 6 | ff_hot_fin_ghz_2.4 none, ff_hot_fin_ghz_3.2 none, ss_cold_fin_ghz_2.4 none, ss_cold_fin_ghz_3.2 none, tt_fin_ghz_2.4 none, tt_fin_ghz_3.2 none | none printed |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 305 | 5.1 |
| logic (logic_search_same_band) | 1 | tt 121 | 2.0 |
| all that print their CPU | 46 | | 228.6 |

## Cuts after CI 020a8bc

The sign-off run of the commit after CI 020a8bc on the project's own CI host printed 230 core-minutes, so a host that runs a third slower than the one of CI 31002c2 puts the unchanged benches over the limit. The cuts in this section change no circuit and no deck a row reads, and each was kept only when the figures stayed within the tolerance given with it.

### Model search

The model bench at tt took 189 s of CPU (run `/tmp/pt/probe/model`), of which 110 s was the fit and about 70 s the Δ_SR scan over 81 input frequencies. That scan called the band search's lock point 28,930 times, each building the band's interpolant and scanning VCTRL down in 1 mV steps one point at a time. The scan now judges its points in one array evaluation and keeps each lock point by band and frequency, since it does not depend on the threshold being scanned. On the fitted parameters of that run the part of the bench after the fit fell from 69.5 s to 0.9 s of CPU, with every printed figure and every start case identical (outputs compared line by line). The model bench runs six times in a sign-off run (five corners and the planted pump-capacitor fault), so this saves about six core-minutes.

### Model fit

The fit runs in 16 bench points of a sign-off run (the model bench at five points and its fault rerun, the loop bench at eight points, the logic bench and its fault rerun). At tt the settle deck of the lowest band found no operating point with KLU, after 5103 Newton iterations of gmin and source stepping, and ran again on the default solver in every tt fit on record. The settle decks now run on the default solver, which gives the same settle figures to every printed digit and costs 133 to 565 more operating-point iterations at ss_cold and ff_hot. The fit reads only settle_ns of the start-up deck, which the waveform fixes before the PRESET release at 200 ns, so the fit runs a copy that stops at 201 ns (14,779 against 8,647 iterations at tt); the block_startup bench still runs the deck to 340 ns and printed the same six figures at the three corners. A transient of the fit that stops on its time step with KLU goes straight to the default solver at half the step, because the default solver at the same step stopped at the same time in every run recorded. All 237 fitted values and the model bench's figures were identical before and after at tt, ss_cold and ff_hot and at the temperature crossings. The fit's CPU fell by about 12 % at tt, 1 to 2 % at ss_cold and ff_hot and 16 % at ff and -40 °C (192 against 160 s), about 2 core-minutes a sign-off run. A shorter dwell in the line deck moved the band curves by 0.5 to 1.3 %, because VREG still falls at the end of each 0.7 ns level, and a 6 or 8 ps step stopped the line and settle decks, so neither was kept.

### Lock search

Each line run of the lock search now starts its operating point from the nearest earlier run of the same search within 60 mV of VCTRL (5 to 9 Newton iterations in place of 230 to 1,860), and the first run skips the plain Newton start, which failed on the line in every first run looked at. The search for VCTRL at VREFLO stops once a run of band 3 shows VREG above VREFLO with a delay beyond the longest period, and the lowest lock reads a band at VREFSR only when no run of its 2.4 GHz lock proves it. The band, VCTRL and VREG were the same at the six points to the digits the search prints, and the delay too except 0.04 ps at ss_cold and 2.4 GHz. The lock point took 12 to 36 % fewer ngspice iterations (34 against 43 s of CPU at tt and 2.4 GHz, run side by side) and the ripple bench's 3.2 GHz points, with the lowest lock, 29 to 45 % fewer. The interp bench at tt and 2.4 GHz wrote the same interpolator deck from both searches and gave the same inl_ps of 4.805 ps. The secant path cannot change without landing elsewhere in the search's 1 ps window, and a shorter run reads a different wavefront, so a larger cut was not found.

### Tuning and monitor

The tuning bench sweeps bands 2 and 3, and band 1 where band 0 is at least 110 ps at VH (tt and ss_cold), at a 4 ps step in place of 3 ps, runs its slow clocks at a 5 ps step, ends a slow step 1.2 predicted delays after its last edge (a band runs again at 1.5 if a step runs past that or passes no edge, which no run needed), and starts each operating point from an earlier deck of the corner at the same VCTRL. Its CPU fell by 20, 22 and 15 % at tt, ss_cold and ff_hot, with fmin_ghz within 0.07 %, overlap_pct within 0.11 points (17.89 to 17.78 % at tt) and the other figures within 0.1 %. The monitor bench now sweeps the lowest 10 of its 16 codes and runs the upper codes only when a crossing is not among them, because each crossing is the first code of its kind, and holds its first code two periods less. Its CPU fell by 31 and 23 % at tt 2.4 GHz and ff_hot 3.2 GHz with code_error unchanged (1.365 and 2.697 codes); the waveform crossing lay 1.8 to 3.1 codes below the tenth code at all six points.

### Spacing and divider

The spacing bench runs its band staircase one band at a time up to the band that the search starts from, each band continuing from every node of the one before, and ends each seed's second warm run at the FB edge that the first run and the planned move predict. Every figure, band and static error was the same as before at tt 2.4 GHz, ss_cold 2.4 GHz and ff_hot 3.2 GHz, for 2 to 9 % fewer time points (6 % of CPU at tt and ss_cold, run side by side). The 40 warm runs are 68 to 79 % of a point, each within about 5 % of the shortest run the measurement allows, and a 3 or 4 ps step on them moved the pump charge by up to 0.06 fC, so a larger cut was not found. The divider bench ran at a 1 ps step, 36 s a point at twelve points a run (six, and six again for the planted fault). It now runs at 2 ps with the same edges and a ratio of 8.0000 at all six points, prints its CPU, and the planted divider fault reruns one point (tt, 3.2 GHz) through the project row divide_ratio_typical, where it still gives a ratio of 4.

### Benches at once

The same 6 s seed deck of the spacing bench, run twelve times in turn and in groups of two, four and eight, interleaved over three rounds, took 6.40 s of CPU a run alone, 6.61 s two at a time, 7.01 s four at a time and 7.08 s eight at a time. `.ci/run` therefore runs three benches at once in place of four.

### CI f581e63 (165 core-minutes in all)

A `.ci/run` of f581e63 on a clean clone with an empty HOME and nothing else on the machine ("CI f581e63"), with every cut above and three benches at once, gave SIGNOFF OPEN with all four faults caught and the values.csv of CI 020a8bc except the tuning and monitor figures (band_overlap 17.78 against 17.89 % at tt and 34.88 against 34.92 % at ss_cold, range_low 0.902 against 0.9026 GHz at tt, monitor_agreement within 0.005 codes) and the new row divide_ratio_typical. It printed 165 core-minutes and 56 minutes of wall time. The interp point at tt and 2.4 GHz, whose sweep did not change, took 309 s against 304 s in CI 31002c2 and 445 s in CI 020a8bc, so the host ran at about the speed of CI 31002c2. The same work on a host as slow as that of CI 020a8bc would come to about 210 core-minutes, so the budget still has no margin against the host.

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 21, ff_hot_fin_ghz_3.2 17, ss_cold_fin_ghz_2.4 56, ss_cold_fin_ghz_3.2 47, tt_fin_ghz_2.4 22, tt_fin_ghz_3.2 19 | 3.1 |
| flow | 1 | tt 278 | 4.6 |
| interp | 6 | ff_hot_fin_ghz_2.4 309, ff_hot_fin_ghz_3.2 260, ss_cold_fin_ghz_2.4 305, ss_cold_fin_ghz_3.2 263, tt_fin_ghz_2.4 309, tt_fin_ghz_3.2 242 | 28.1 |
| logic | 1 | tt 87 | 1.4 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 380, ff_hot_fin_ghz_2.4 289, ff_hot_fin_ghz_3.2 300, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 250, ss_cold_fin_ghz_2.4 283, ss_cold_fin_ghz_3.2 327, tt_fin_ghz_2.4 280, tt_fin_ghz_3.2 265 | 39.6 |
| model | 5 | ff_hot 105, ff_hot_temp_-40 163, ss_cold 89, ss_cold_temp_125 92, tt 90 | 9.0 |
| monitor | 6 | ff_hot_fin_ghz_2.4 114, ff_hot_fin_ghz_3.2 106, ss_cold_fin_ghz_2.4 104, ss_cold_fin_ghz_3.2 98, tt_fin_ghz_2.4 122, tt_fin_ghz_3.2 90 | 10.6 |
| power | 1 | tt_fin_ghz_3.2 135 | 2.2 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 121, ff_hot_fin_ghz_3.2 226, ss_cold_fin_ghz_2.4 140, ss_cold_fin_ghz_3.2 263, tt_fin_ghz_2.4 124, tt_fin_ghz_3.2 247 | 18.7 |
| spacing | 6 | ff_hot_fin_ghz_2.4 344, ff_hot_fin_ghz_3.2 270, ss_cold_fin_ghz_2.4 309, ss_cold_fin_ghz_3.2 265, tt_fin_ghz_2.4 352, tt_fin_ghz_3.2 268 | 30.1 |
| tuning | 3 | ff_hot 172, ss_cold 206, tt 174 | 9.2 |
| model (cloop_decade_small) | 1 | tt 97 | 1.6 |
| divider (div8_third_stage_clock) | 1 | tt_fin_ghz_3.2 23 | 0.4 |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 282 | 4.7 |
| logic (logic_search_same_band) | 1 | tt 87 | 1.4 |
| all that print their CPU | 53 | | 164.8 |

A `.ci/run` of a8c0e44, which differs from f581e63 in documents and in reading the initial transient solution in one place, on a clean clone with an empty HOME ("CI a8c0e44"), gave the same values.csv, SIGNOFF OPEN with all four faults caught, 168 core-minutes and 58 minutes of wall time.

## Cuts for the pump work

The review of the studies landing ran a clean clone of 074d0bb in 185 core-minutes and 63 minutes of wall time on eight cores, on a host about 15 % slower than that of CI f581e63 (the interp point at tt and 2.4 GHz took 356 s against 309 s), and in 228 core-minutes and 116 minutes on two cores of the same host. The pump work adds two transistor loop points and a settled reference start in every bench, and the band unit two tuning runs, so this section cuts before it adds. The aim was at most 165 core-minutes on eight cores at the review's host speed. Each cut below changes no circuit, was measured before and after on the same host, and was kept only when every figure stayed within the tolerance stated before the runs. The host was shared by up to four such runs at once (load average 4 to 8 on eight cores), which moved the CPU of an unchanged deck by up to a tenth, so the figures before and after come from runs side by side and, where that matters, from ngspice's iteration counts, which the load does not move.

### Model fit again

Tolerance: every fitted value that a bench reads the same to the digits the deck prints, but for values at the level of ngspice's own convergence tolerances (abstol 1 pA, vntol 1 µV, reltol 1e-3 of the node), and every model and loop figure the same to its printed digits.

The fit's settle decks start their operating point from the deck before them in the same fit (settle_low from the line deck's initial transient solution, settle_high from settle_low's, less the nodes the deck drives), which takes 5 to 8 Newton iterations in place of 700 to 1,300 of gmin stepping. A settle deck that finds no operating point from there runs once more without it, which no run needed. The pump deck goes straight to gmin stepping (`noopiter`), because plain Newton ran its 1,000 iterations and failed at the start of all nine sweeps at tt, ss_cold, ff_hot, ff and -40 °C and ss and 125 °C, 9,000 iterations a fit. The loop's fit leaves out the start-up deck, because the loop run starts the bias and the pump at their operating point and no loop figure reads t_start_s.

Every settle figure and band curve stayed the same to the printed digit at tt, ss_cold, ff_hot and ff and -40 °C, the pump currents moved by about 1e-6 of their value and leak_a by at most 0.5 pA, and the model and loop benches printed the same figures. The loop points wrote the same deck and bit-identical waveforms before and after.

| Point | Figures, before and after | Fit CPU before, after (s) | Point CPU before, after (s) |
|---|---|---|---|
| model tt | bw 84.3 and 103.5 MHz, 81 start cases, 0 harmonic locks, lock 0.7433 µs | 93.7, 85.1 | 111.3, 103.9 |
| model ss_cold | 63.81 and 99.87 MHz, 74, 0, 0.5167 µs | 139.9, 121.3 | 158.3, 137.1 |
| model ff_hot | 77.09 and 105.4 MHz, 97, 0, 0.7433 µs | 115.5, 117.2 | 137.4, 141.7 |
| model ff_hot at -40 °C | 184.3 and 251.4 MHz, 82, 0, no lock time (every start in CAL_FAIL, as before) | 185.8, 186.4 | 200.8, 202.4 |
| model tt with the planted C_loop fault | 1200 and 1600 MHz (caught), 81, 0, 0.7433 µs | 98.0, 95.0 | 116.4, 114.0 |
| loop tt 3.2 GHz | locked, band 1, 1.331 ps, 1.339 ps, 76.06 MHz, 135.3 % | 101.7, 89.4 | 385.2, 349.1 |
| loop ss_cold 2.4 GHz | locked, band 0, 0.7067 ps, 0.8913 ps, 96.14 MHz, 128.2 % | 114.5, 100.7 | 415.9, 406.4 |
| loop ff_hot 3.2 GHz | locked, band 3, 0.6432 ps, 0.7957 ps, 62.11 MHz, 147.6 % | 110.0, 98.1 | 372.6, 363.9 |

Runs: `signoff sim signoff/parade_tap.toml model --corner C --at temp=T` and `signoff sim signoff/parade_tap.toml loop --corner C --at fin_ghz=F --at rspread=R --at cspread=S`, each at the corner's own temperature and spreads so that one point runs, in /tmp/pt22/fit/runs (before from an export of 074d0bb, after from the change, side by side). The changed decks took 6.7 s less a model point and 12.2 s less a loop point on average, about 2.5 core-minutes a sign-off run of 16 fits. Not kept: a 5 ps step in the line deck (delays moved by up to 1.3 %), a 2.5 ps step in the loop transient (static error moved by 0.12 ps and the bandwidth by 2.8 %), the pump's operating point started from the cloop deck and the line's from the interpolator deck (no fewer iterations), the interpolator deck on the default solver (about 7 s a run), and `bypass=1` on the settle deck (the same iterations).

### The loop's fit

Tolerance: as for the model fit above. The loop's fit leaves out the interpolator deck and one of the two settle decks. No loop figure reads interp_delay_s, which sets only the model's monitor level, so the parameter set of a loop point holds none, and the model works the monitor level out only when it is read and fails there without it. A loop point reads the follower shift only at its own input clock, so its fit runs the settle deck at that clock alone and keeps the shift measured there in place of a value and a slope in ln(fin). At tt, ss_cold and ff_hot, at 2.4 and 3.2 GHz each, every loop figure and every printed line stayed the same, the waveforms were bit-identical, and the remaining settle deck printed the same figures as the deck of that clock before. The model bench, which still runs both settle decks and the interpolator deck, printed the same figures at tt.

| Point | Fit CPU before, after (s) | Decks left out (s) |
|---|---|---|
| tt 2.4 GHz | 82.7, 69.4 | 16.3 |
| tt 3.2 GHz | 84.5, 73.5 | 13.6 |
| ss_cold 2.4 GHz | 75.5, 58.3 | 16.7 |
| ss_cold 3.2 GHz | 85.6, 71.6 | 15.6 |
| ff_hot 2.4 GHz | 86.8, 72.3 | 18.8 |
| ff_hot 3.2 GHz | 109.2, 88.9 | 28.9 |

Runs side by side in /tmp/pt22/loopfit/runs (before from an export of 315f076). The fit took 11 to 20 s less a point, most at ff_hot, where KLU finds no operating point for the interpolator deck and it ran twice, about 2 core-minutes a sign-off run. The two crossed loop points were not run alone for this cut.

### Spacing outside the warm runs

Tolerance: every printed figure and every seed's band the same, each seed's lock VCTRL to 0.1 mV and static error to 0.01 ps. Outside its 40 warm runs a spacing point spends 63 to 136 s (19 to 36 %), nearly all of it in the staircase bands (9 to 20 s each, 1 to 4 a point) and the nominal cold runs (23 to 44 s each, 1 or 2 a point), and the Python side 1.3 to 1.7 s. The unloaded operating point of each cold nominal run now starts from the state of the earlier cold run nearest in VCTRL, with the bias and pump guess on top, and retries from the guess alone if that finds no operating point (no run needed it). Plain Newton had failed from the guess alone at every point, so gmin stepping took 1.7 to 4.2 s, and the operating point now takes 0.2 to 0.4 s. Every printed line was the same at tt 2.4 and 3.2 GHz, ss_cold 2.4 GHz and ff_hot 3.2 GHz (runs /tmp/pt22/spacing/before_* and after_*), about 0.3 core-minutes a sign-off run, which the host's spread (an unchanged staircase band took 9.2 to 16.3 s) hides in the point totals. The bench prints the CPU of each part of a point. Not kept: `noopiter` on the operating points (faster on some decks, slower on others), stopping the nominal runs at their charge window (2 to 5 s a point, and a wrong prediction costs a whole run), saving only the written vectors (no saving), and skipping staircase bands, a better first nominal guess, a shorter settling or nominal runs started from the staircase state, each of which moves the state every seed starts from.

### Ripple runs again

Tolerance: 0.02 ps of added jitter, and the same band and VCTRL within 0.5 mV. A 3.2 GHz point spends 85 to 88 % of its CPU in its two ripple decks (tt: lock search 4 line runs, 27 s, lowest lock 2 line runs, 15 s, ripple decks 132 and 120 s; ss_cold 37, 27, 144 and 127 s; ff_hot 49, 19, 120 and 118 s, runs /tmp/pt22/ripple/base_XX32). A deck is 4075 time points at the 2 ps step with 3.46 Newton iterations each, and 93 % of it is the evaluation of the two copies' devices. On the tt lowest-lock deck (1.6266 ps), gear moved the figure by -0.015 ps for no saving, looser reltol, vntol or abstol saved at most 2 % of the iterations, an operating point started from the line run still needed gmin stepping, a window starting at 0.6 ns moved it by -0.025 ps, a clock without breakpoints by +0.050 ps, a 2.5 ps step by +0.085 ps, and a second copy with the ripple in anti-phase judged on one extreme (which would have cut each deck by about 60 %) by -0.134 ps, because VCTRL integrates each copy's supply-dependent pump leakage into an offset that one extreme sees and the peak to peak does not. No ripple cut was kept. Every time-grid change moved the figure by 0.015 to 0.085 ps, which is the size of its own discretisation error at the 2 ps step. The bench now prints the CPU of each part of a point.

### Monitor sweep of nine codes

The first sweep run holds 9 codes in place of 10, and the codes above run in a second transient when a crossing or the code above it is not among them. The waveform crossing lay 5.95 to 7.15 codes above the first code at the six points, so no point needed the second run, and code_error was identical at all six (1.365, 2.09, 1.946, 2.149, 1.819 and 2.697 codes, runs /tmp/pt22/ripple/mon_after_*). The sweep at tt and 2.4 GHz fell from 7412 to 6746 time points, and a point took 140 against 130 s at tt 2.4 GHz and 125 against 117 s at ff_hot 3.2 GHz side by side, about 1 core-minute a sign-off run. The tuning bench was profiled at tt (band sweeps on the 2.4 GHz clock 53, 44, 41 and 41 s, band 3 on its slow clocks 72 s) and not cut, because each part is set by a settling or step study recorded in the bench.

### Flow tail

The flow now stops after detailed routing, because the timing step extracts and times the routed block itself, so filler insertion, density fill and the final report of the stock flow are no longer run (15 to 22 s of CPU a run, the same routed block and figures). Side by side, the clean run took 337 against 306 s and the fault run 314 against 299 s, about 0.8 core-minutes a sign-off run. One thread in place of two (348 against 339 s), the flow's metrics reports left out, padding of 6 and 3 sites, 20 % utilisation at a placement density of 0.45, and routing up to M5 or M6 were tried and gave no less detailed-routing CPU. The router stops early only after a pass with no violation, and this block's first pass leaves 160 to 270 under every placement tried, so its two full passes (about 160 s) are the floor with the stock strategy. Runs in /tmp/pt22/flow (doc/flow.md, CPU).

### CI 2ecae46 (165 core-minutes in all)

A `.ci/run` of 2ecae46, with every cut above, the start-up rows, the logic cases for the rail flags after lock and the flow timed on its extraction, on a clean clone with an empty HOME and nothing else on the machine ("CI 2ecae46"), gave SIGNOFF OPEN with all four faults caught and printed 165 core-minutes and 56 minutes of wall time, three benches at once on eight cores. Every figure of CI f581e63 came back but the flow's (timed on the extraction) and the power (0.8492 against 0.8493 mW, with the new logic).

The cuts show in the loop bench (34.8 against 39.6 core-minutes) and the flow (8.8 against 9.3 for both runs). The benches that did not change ran slower than in CI f581e63: the interp bench 30.9 against 28.1 core-minutes (the point at tt and 2.4 GHz 311 against 309 s, but ff_hot 2.4 GHz 359 against 309 s), the ripple bench 19.4 against 18.7 and the tuning bench 9.4 against 9.2, so this host ran about 5 % slower than that of CI f581e63 on the same work, and the monitor bench's cut (11.6 against 10.6) is hidden by it. The same work on the host of CI f581e63 would come to about 157 core-minutes, and on the review's host, which ran the interp point at tt and 2.4 GHz in 356 s and the work of 074d0bb in 185 core-minutes (1.12 times CI f581e63), to about 176. The aim of 165 at the review's host speed is missed by about 11 core-minutes. The cuts found here add up to about 7 core-minutes a run (fit 2.5, the loop's fit 2, monitor 1, flow 0.8, spacing 0.3), against about 0.5 added by the start-up rows (the block_startup deck bench prints no CPU of its own; it took about 10 s a corner run alone), and each bench's remaining CPU is device evaluation at the time step its figures need, as the records above give for the ripple, fit, loop, spacing and flow runs.

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 22, ff_hot_fin_ghz_3.2 21, ss_cold_fin_ghz_2.4 59, ss_cold_fin_ghz_3.2 48, tt_fin_ghz_2.4 25, tt_fin_ghz_3.2 20 | 3.2 |
| flow | 1 | tt 261 | 4.3 |
| interp | 6 | ff_hot_fin_ghz_2.4 359, ff_hot_fin_ghz_3.2 317, ss_cold_fin_ghz_2.4 329, ss_cold_fin_ghz_3.2 286, tt_fin_ghz_2.4 311, tt_fin_ghz_3.2 250 | 30.9 |
| logic | 1 | tt 89 | 1.5 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 308, ff_hot_fin_ghz_2.4 257, ff_hot_fin_ghz_3.2 260, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 191, ss_cold_fin_ghz_2.4 271, ss_cold_fin_ghz_3.2 288, tt_fin_ghz_2.4 265, tt_fin_ghz_3.2 247 | 34.8 |
| model | 5 | ff_hot 94, ff_hot_temp_-40 156, ss_cold 92, ss_cold_temp_125 84, tt 98 | 8.7 |
| monitor | 6 | ff_hot_fin_ghz_2.4 117, ff_hot_fin_ghz_3.2 109, ss_cold_fin_ghz_2.4 123, ss_cold_fin_ghz_3.2 111, tt_fin_ghz_2.4 144, tt_fin_ghz_3.2 93 | 11.6 |
| power | 1 | tt_fin_ghz_3.2 144 | 2.4 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 134, ff_hot_fin_ghz_3.2 251, ss_cold_fin_ghz_2.4 146, ss_cold_fin_ghz_3.2 275, tt_fin_ghz_2.4 122, tt_fin_ghz_3.2 237 | 19.4 |
| spacing | 6 | ff_hot_fin_ghz_2.4 385, ff_hot_fin_ghz_3.2 303, ss_cold_fin_ghz_2.4 303, ss_cold_fin_ghz_3.2 258, tt_fin_ghz_2.4 302, tt_fin_ghz_3.2 242 | 29.9 |
| tuning | 3 | ff_hot 183, ss_cold 200, tt 184 | 9.4 |
| model (cloop_decade_small) | 1 | tt 103 | 1.7 |
| divider (div8_third_stage_clock) | 1 | tt_fin_ghz_3.2 22 | 0.4 |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 268 | 4.5 |
| logic (logic_search_same_band) | 1 | tt 91 | 1.5 |
| all that print their CPU | 53 | | 164.3 |

### Cuts after the host a fifth slower

The project's CI ran the work of CI 2ecae46 on a host about a fifth slower and printed 200 core-minutes and 68 minutes, over the limit (doc/failures/ci-cpu-over-budget-host.md). On this project's machine on 24 December the interp point at tt and 2.4 GHz took 465 s with one other bench running, against 311 s in CI 2ecae46 and 309 s in CI f581e63, with the same deck and figure (4.805 ps), so the host's speed moves a run by up to half. This section takes two sweeps to a longer step. The records above kept only cuts that left every figure the same; this one accepts a move within each figure's discretisation error at the 2 ps step. The tolerances were set before the runs, from the step studies already recorded (interp 0.07 ps for 2.5 ps at tt 3.2 GHz, the ripple figure 0.07 ps apart at 1 and 2 ps, the loop 2.8 % for 2.5 ps): inl_ps within 0.1 ps, code_error within 0.1 codes, added_pp_ps within 0.1 ps, the loop's bandwidth within 3 % and its static and locked spacing errors within 0.15 ps, and at every point each row met before still met.

Runs: `signoff sim signoff/parade_tap.toml BENCH --corner C --at fin_ghz=F --at temp=T --at rspread=R --at cspread=R -j 1` at the six corner points, five to eight at once on eight cores, in /tmp/pt26/runs; before from CI 2ecae46, whose figures the same decks at 2 ps give again (the interp point at tt and 2.4 GHz gave 4.805 ps on 24 December). The Newton iterations come from the same decks run alone with `rusage` (/tmp/pt26/cmp), because the CPU of a point moved by up to a tenth with the load.

| Cut | Figures before (CI 2ecae46), after | Iterations and time points before, after | Kept |
|---|---|---|---|
| interp sweep at 2.5 ps in place of 2 ps | inl_ps tt 4.805, 4.804; tt 3.2 GHz 4.109, 4.039; ss_cold 5.231, 5.202; ss_cold 3.2 GHz 4.664, 4.712; ff_hot 5.565, 5.585; ff_hot 3.2 GHz 2.902, 2.923 (met) | tt 2.4 GHz sweep: 102,713 and 30,780 at 2 ps; 87,553 and 25,099 at 2.5 ps (-14.8 %) | yes |
| monitor sweep at 2.5 ps, Newton iterations stopped at reltol 3e-3 | code_error tt 1.365, 1.366 (met); tt 3.2 GHz 2.09, 2.094; ss_cold 1.946, 1.96 (met); ss_cold 3.2 GHz 2.149, 2.168; ff_hot 1.819, 1.819 (met); ff_hot 3.2 GHz 2.697, 2.68 | tt 2.4 GHz sweep: 23,619 and 6,748 at 2 ps; 20,110 and 5,482 at 2.5 ps; 19,263 and 5,480 with reltol 3e-3 (-18.4 %) | yes |
| ripple decks at 2.5 ps | added_pp_ps tt 1.762, 1.836; tt 3.2 GHz 1.627, 1.712; ss_cold 2.183, 2.312; ss_cold 3.2 GHz 2.184, 2.316; ff_hot 1.694, 1.652; ff_hot 3.2 GHz 1.691, 1.650 | about a fifth fewer time points a deck | no, +0.13 ps at ss_cold |
| loop transient at 2.5 ps | bandwidth ss_cold 96.14, 102.9 MHz; ss_cold 3.2 GHz 67.18, 62.08 MHz; ff_hot 3.2 GHz 62.11, 60.79 MHz; tt 93.66, 95.44 MHz; static error ss_cold 3.2 GHz 0.7384, 0.9092 ps | about a fifth fewer time points | no, the bandwidth moved by 7 % |

The interp sweep is about 85 % of an interp point and the monitor sweeps about 60 % of a monitor point, so the two cuts take about 4 and 1.3 core-minutes off a sign-off run at the speed of CI 2ecae46, which would have printed about 160 in place of 165. The other four loop points were stopped once the ss_cold points had missed the tolerance. A 2.5 ps step cut the spacing bench's warm runs by 14 % of their iterations but moved its static error by 0.28 ps in the records above, and reltol 3e-3 cut a warm run by 4 % (1,146 against 1,104 iterations), so neither was taken.


### CI 4e4d0cb (214 core-minutes in all)

A `.ci/run` of 4e4d0cb, with the interp and monitor sweeps at 2.5 ps, on a clean clone with an empty HOME, with nothing else on the machine but two short sample decks (under a minute of CPU, outside the run's count) ("CI 4e4d0cb"), gave SIGNOFF OPEN with all four faults caught, the interp and monitor figures of the runs above, and every other figure of CI 2ecae46. It printed 214 core-minutes and 72 minutes of wall time, three benches at once on eight cores, and `.ci/run` exited 1 on its CPU budget alone.

The benches that did not change ran 1.35 times their CPU of CI 2ecae46 in sum (164.3 against 121.7 core-minutes): the loop 1.39, the spacing bench 1.51, the model 1.39, the ripple bench 1.25, the tuning bench 1.23, the flow 1.26 and the divider 1.19. The interp bench took 35.8 against 30.9 core-minutes and the monitor 12.6 against 11.6, in place of the about 27.0 and 10.3 that the cuts give at the speed of CI 2ecae46. The same work therefore comes to about 158 core-minutes at that speed. The tt 2.4 GHz monitor sweep deck ran alone at 3.78 ms a Newton iteration (72.9 s for 19,263) and, cut to 3 ns, beside this run's three benches at 3.86 ms (17.7 s for 4,587), so the host, not the load of the run, set the figure. The host's speed is the point at tt and 2.4 GHz of the interp bench: 376 s here at 2.5 ps, 465 s at 2 ps earlier the same day, against 311 s at 2 ps in CI 2ecae46.

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 32, ff_hot_fin_ghz_3.2 22, ss_cold_fin_ghz_2.4 68, ss_cold_fin_ghz_3.2 59, tt_fin_ghz_2.4 26, tt_fin_ghz_3.2 21 | 3.8 |
| flow | 1 | tt 326 | 5.4 |
| interp | 6 | ff_hot_fin_ghz_2.4 390, ff_hot_fin_ghz_3.2 347, ss_cold_fin_ghz_2.4 392, ss_cold_fin_ghz_3.2 332, tt_fin_ghz_2.4 376, tt_fin_ghz_3.2 309 | 35.8 |
| logic | 1 | tt 104 | 1.7 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 449, ff_hot_fin_ghz_2.4 361, ff_hot_fin_ghz_3.2 362, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 280, ss_cold_fin_ghz_2.4 355, ss_cold_fin_ghz_3.2 413, tt_fin_ghz_2.4 360, tt_fin_ghz_3.2 324 | 48.4 |
| model | 5 | ff_hot 150, ff_hot_temp_-40 201, ss_cold 125, ss_cold_temp_125 125, tt 122 | 12.1 |
| monitor | 6 | ff_hot_fin_ghz_2.4 122, ff_hot_fin_ghz_3.2 114, ss_cold_fin_ghz_2.4 130, ss_cold_fin_ghz_3.2 112, tt_fin_ghz_2.4 156, tt_fin_ghz_3.2 123 | 12.6 |
| power | 1 | tt_fin_ghz_3.2 165 | 2.8 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 156, ff_hot_fin_ghz_3.2 305, ss_cold_fin_ghz_2.4 165, ss_cold_fin_ghz_3.2 333, tt_fin_ghz_2.4 176, tt_fin_ghz_3.2 320 | 24.2 |
| spacing | 6 | ff_hot_fin_ghz_2.4 544, ff_hot_fin_ghz_3.2 438, ss_cold_fin_ghz_2.4 461, ss_cold_fin_ghz_3.2 389, tt_fin_ghz_2.4 472, tt_fin_ghz_3.2 400 | 45.1 |
| tuning | 3 | ff_hot 226, ss_cold 247, tt 222 | 11.6 |
| model (cloop_decade_small) | 1 | tt 118 | 2.0 |
| divider (div8_third_stage_clock) | 1 | tt_fin_ghz_3.2 24 | 0.4 |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 304 | 5.1 |
| logic (logic_search_same_band) | 1 | tt 103 | 1.7 |
| all that print their CPU | 53 | | 212.6 |

## Cuts after the project's CI at 224 core-minutes

The project's CI ran the work of CI 4e4d0cb and printed 224 core-minutes and 76 minutes of wall time, so `.ci/run` exited 1 on its budget after 4565 s, on a host about 5 % slower than this project's machine in CI 4e4d0cb (214). At that speed the work must come to at most about 190 core-minutes on this machine to land with any room. This round looked for every cut the records had not yet tried, measured each on the same decks before and after, and kept a cut only when every judged figure stayed within the tolerance stated before its runs: the loop's bandwidth within 3 % and its static and spacing errors within 0.15 ps, inl_ps within 0.1 ps, code_error within 0.1 codes, overlap_pct within 0.1 points, and at every point each row met before still met. For the spacing bench no tolerance was stated before the runs: the cut kept there moved each seed's figures by at most 0.33 ps, on rows that the bench misses by two to four times, and the two spacing cuts that moved them further were not kept.

Runs: `signoff sim signoff/parade_tap.toml BENCH --corner C --at fin_ghz=F --at temp=T --at rspread=R --at cspread=R -j 1` on copies of the tree with each change, up to eight at once on eight cores, in /tmp/pt27; before from CI 4e4d0cb. Newton iterations and time points come from the same decks run alone or side by side with `rusage all`, because the CPU of a point moved by up to a third with the load of the runs beside it.

First, what sets the CPU. A deck spends 93 % of its time in the device load, and takes 3.2 to 3.9 Newton iterations a time point whatever the tolerances: on the interp lock search's last line deck (tt, 2.4 GHz, 574 time points) reltol 3e-3 took 4 % off 2,247 iterations, vntol 0.1 mV 6 %, abstol 1 nA nothing, and all three 9 %; gear took as many as trap. The time step is the cap everywhere, because the BSIM-CMG devices of the kit give ngspice no truncation error to grow it: the same deck with a 20 ps cap in place of 4 ps took 34 time points whatever trtol. Each point's cost is therefore the device count times the time points at the cap times about three and a half iterations. Single-threaded BLAS (`OPENBLAS_NUM_THREADS=1`) left the model point at tt at 127 against 128 s.

| Cut | Figures before (CI 4e4d0cb), after | Iterations before, after | Kept |
|---|---|---|---|
| loop transient at reltol 3e-3 | at the eight points: static error within 0.002 ps, spacing error within 0.002 ps, bandwidth within 0.14 % | first 8 ns at tt 2.4 GHz: 15,606, 14,994 (-4 %) | no, superseded by the next row |
| loop transient at reltol 1e-2, vntol 0.1 mV, abstol 1 nA | phase_error_ps tt 1.223, 1.203; tt 3.2 GHz 1.331, 1.355; ss_cold 0.7067, 0.7076; ss_cold 3.2 GHz 0.7384, 0.7296; ff_hot 1.518, 1.514; ff_hot 3.2 GHz 0.6432, 0.6447; crossed fast 2.401, 2.400; crossed slow 0.1642, 0.1529. bandwidth_mhz 93.66, 93.40; 76.06, 77.16; 96.14, 96.21; 67.18, 67.20; 100.7, 100.6; 62.11, 62.11 (met); crossed slow 26.12, 26.10. spacing_error_ps within 0.026 ps, locked the same at all eight, the same time points to three | 15,606, 13,743 (-12 %) | yes |
| each seed's first warm run at 4 ps | static_error_ps moved -0.07 to +0.17 ps, seeds' static errors up to 0.60 ps | first runs took no less than at 3 ps (0.73 against 0.74 of the second runs' time at tt 2.4 GHz) | no |
| each seed's first warm run at 3 ps | static_error_ps tt 9.692, 9.868; tt 3.2 GHz 9.803, 9.749; ss_cold 13.88, 13.74; ss_cold 3.2 GHz 18.36, 18.31; ff_hot 9.902, 9.793; ff_hot 3.2 GHz 9.273, 9.374. error_ps 9.705, 9.699; 8.215, 8.167; 13.51, 13.46; 13.2, 13.16; 12.25, 12.17; 9.924, 9.951. Each seed's static error within 0.33 ps and spacing errors within 0.27 ps, every seed in the same band, lock VCTRL within 0.2 mV | seed 1's first run at tt 2.4 GHz: 1,468, 1,097 (-25 %), the warm runs -12.6 % | yes |
| the same with reltol 1e-2, vntol 0.1 mV, abstol 1 nA on every spacing deck | static_error_ps tt 9.692, 10.02; ss_cold 3.2 GHz 18.36, 18.13; seeds' static errors up to 0.34 ps | the first run -34 %, the second -11 % | no, the static figure moved by 0.33 ps at tt |
| interp sweep at 3 ps | inl_ps tt 4.804, 4.825; tt 3.2 GHz 4.039, 4.109; ss_cold 3.2 GHz 4.712, 4.724; ff_hot 5.585, 5.618; ff_hot 3.2 GHz 2.923, 2.879 | first 12 ns at 2.4 GHz: -14 % against 2.5 ps; but at tt 3.2 GHz the sweep cut its step after failed Newton steps into 30,738 time points against 19,414, and took 799 s | no |
| interp sweep at reltol 1e-2, vntol 0.1 mV, abstol 1 nA (in place of reltol 3e-3) | inl_ps tt 4.804, 4.813; tt 3.2 GHz 4.039, 4.031; ss_cold 5.202, 5.208; ss_cold 3.2 GHz 4.712, 4.702; ff_hot 5.585, 5.592; ff_hot 3.2 GHz 2.923, 2.924 (met); the same time points less one | first 12 ns at tt 2.4 GHz: 18,483, 17,019 (-7.9 %) | yes |
| the same on the monitor sweep, with the lock search's line runs at the same tolerances | code_error tt 1.366, 1.374; tt 3.2 GHz 2.094, 2.103; ss_cold 1.96, 2.004; ss_cold 3.2 GHz 2.168, 2.194; ff_hot 1.819, 1.819; ff_hot 3.2 GHz 2.68, 2.676 | not counted | no, monitor_agreement at ss_cold 2.4 GHz went from met to missed |
| tuning decks at reltol 1e-2, vntol 0.1 mV, abstol 1 nA | overlap_pct tt 17.78, 17.78; ss_cold 34.88, 34.87; ff_hot 6.28, 6.28; fmin_ghz 0.9020, 0.9020; 0.3720, 0.3721; 2.1284, 2.1284; fmax_ghz within 0.01 % | not counted | yes |
| divider settled for one output period in place of two | ratio 8.000 at the six points, 3 output periods judged at each; the planted third-stage fault read 4.000 at tt 3.2 GHz | 18 % less simulated time | yes |

The ripple bench's point at 3.2 GHz carried the corner's lowest lock. At ss_cold and ff_hot that lock is bounded by the bottom of the input range, and it is the lock point at 2.4 GHz, which the 2.4 GHz point of the same bench runs and judges: the two runs had added 2.1841 and 2.1833 ps at ss_cold (VCTRL 0.5285 and 0.5286 V) and 1.6902 and 1.6945 ps at ff_hot. The 3.2 GHz point now runs the lock search at 2.4 GHz as well (8 and 20 s, reusing its own line runs), and when the search there accepts the same band within 0.5 mV of VCTRL it leaves that run to the 2.4 GHz point and prints a note saying so; otherwise, and at tt, where the lowest lock is bounded by RAILSR at 2.699 GHz, it runs the lowest lock as before. At ss_cold and ff_hot the 3.2 GHz point's figure is then its own lock point's, 1.6794 and 1.2173 ps, and the worst over the bench's points stays 2.183 ps at ss_cold 2.4 GHz; the ripple run of 117 and 111 s at those two points is not repeated.

Taken together, at the CPU of CI 4e4d0cb the kept cuts come to about 16 core-minutes: the loop transients about 4.6, the warm runs about 4.2, the ripple bench 3.3, the interp sweeps about 2.5, the divider 0.7 and the tuning decks not counted. The run of these cuts is in "CI 9c635b3" below.

### CI 9c635b3 (200 core-minutes in all)

A `.ci/run` of 9c635b3, with the cuts above, on a clean clone with an empty HOME and nothing else running on the machine ("CI 9c635b3"), gave SIGNOFF OPEN with all four faults caught and every figure of the runs above, and printed 200 core-minutes and 68 minutes of wall time; its CPU came to more than 12,000 s, so `.ci/run` exited 1 on its budget alone. The changed benches took less CPU than in CI 4e4d0cb: the loop 44.3 against 48.4 core-minutes, the spacing bench 37.0 against 45.1, the interp bench 32.1 against 35.8, the tuning bench 10.7 against 11.6 and the divider 3.4 against 3.8. The bench points that did not change took more than there on the same machine: the model 12.1 against 12.1, the flow 340 against 326 s, the monitor 13.3 against 12.6, the power point 207 against 165 s, the logic bench 127 against 104 s, the model's fault run 142 against 118 s, and the ripple points at 2.4 GHz, which run the same decks as before, 185 to 207 against 156 to 176 s; so the ripple bench took 24.9 against 24.2 core-minutes although its two repeated runs of 111 and 117 s were gone. Without that rise of the unchanged points (about 4.6 core-minutes) the bench points would have summed to about 195 core-minutes in place of 199.2; the host moved unchanged points by up to 29 % between two runs on the same machine.

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 24, ff_hot_fin_ghz_3.2 23, ss_cold_fin_ghz_2.4 60, ss_cold_fin_ghz_3.2 50, tt_fin_ghz_2.4 27, tt_fin_ghz_3.2 17 | 3.4 |
| flow | 1 | tt 340 | 5.7 |
| interp | 6 | ff_hot_fin_ghz_2.4 314, ff_hot_fin_ghz_3.2 292, ss_cold_fin_ghz_2.4 346, ss_cold_fin_ghz_3.2 269, tt_fin_ghz_2.4 398, tt_fin_ghz_3.2 305 | 32.1 |
| logic | 1 | tt 127 | 2.1 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 384, ff_hot_fin_ghz_2.4 317, ff_hot_fin_ghz_3.2 335, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 263, ss_cold_fin_ghz_2.4 344, ss_cold_fin_ghz_3.2 355, tt_fin_ghz_2.4 348, tt_fin_ghz_3.2 314 | 44.3 |
| model | 5 | ff_hot 126, ff_hot_temp_-40 236, ss_cold 111, ss_cold_temp_125 124, tt 125 | 12.1 |
| monitor | 6 | ff_hot_fin_ghz_2.4 140, ff_hot_fin_ghz_3.2 126, ss_cold_fin_ghz_2.4 134, ss_cold_fin_ghz_3.2 125, tt_fin_ghz_2.4 154, tt_fin_ghz_3.2 118 | 13.3 |
| power | 1 | tt_fin_ghz_3.2 207 | 3.4 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 201, ff_hot_fin_ghz_3.2 281, ss_cold_fin_ghz_2.4 207, ss_cold_fin_ghz_3.2 260, tt_fin_ghz_2.4 185, tt_fin_ghz_3.2 357 | 24.9 |
| spacing | 6 | ff_hot_fin_ghz_2.4 470, ff_hot_fin_ghz_3.2 371, ss_cold_fin_ghz_2.4 375, ss_cold_fin_ghz_3.2 313, tt_fin_ghz_2.4 396, tt_fin_ghz_3.2 296 | 37.0 |
| tuning | 3 | ff_hot 199, ss_cold 227, tt 214 | 10.7 |
| model (cloop_decade_small) | 1 | tt 142 | 2.4 |
| divider (div8_third_stage_clock) | 1 | tt_fin_ghz_3.2 25 | 0.4 |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 326 | 5.4 |
| logic (logic_search_same_band) | 1 | tt 128 | 2.1 |
| all that print their CPU | 53 | | 199.2 |

### Tried after CI 9c635b3, not yet in a sign-off run

The fit's line and settle decks (benches/blocks/line.sp and settle.sp) at reltol 1e-2, vntol 0.1 mV and abstol 1 nA, on a copy of 9c635b3 in /tmp/pt27/fl, moved the model's bandwidths by at most 0.03 MHz (bw_min_mhz 84.3, 84.29 at tt; 77.09, 77.11 at ff_hot; bw_max_mhz 99.87, 99.9 at ss_cold) with the same start cases, harmonic locks and lock times at tt, ss_cold and ff_hot, and the loop's figures at tt 2.4 and 3.2 GHz, ss_cold 2.4 and 3.2 GHz and ff_hot 3.2 GHz by at most 0.0001 ps and 0.01 MHz, with the same band and lock VCTRL. The model's line deck at tt took 17,375 Newton iterations against 19,843 (-12.4 %) on the same 5,206 time points. The line deck runs in 16 fits a sign-off run (eight loop points, five model points and the model's fault, the logic bench and its fault), about 16 core-minutes, so the cut is worth about 2 core-minutes; it is not in the product until a sign-off run carries it and the README's figures come from that run.

## Loop bandwidth on the phase-step response

The loop bench now runs its transient twice, with and without the input step, because the response after lock is read against the same run without the step (doc/attempts/loop_bandwidth_high.md). The two runs agree to the last digit before the step, so the cost is a second run of the whole pre-step part: 52 to 79 cycles of settling and lock window at the six corner points, and 19 to 32 periods after the step in each run, against 8 before. Cheaper readings were tried and dropped because they read 10 to 30 % off the subtracted run at the six points: the periods before the step as a baseline (a line and the CLKDIV pattern), the static error alone, bias and pump started at the lock point to shrink the drift, and two branches restarted at the step from wrnodev. The fit's line and settle decks now run at the loop transient's Newton tolerances ("Tried after CI 9c635b3" above), and the power bench runs one CLKDIV cycle more from a start run at rest (doc/failures/power-operating-point-tracking-pump.md).

### CI 1bc415d (230 core-minutes in all)

A `.ci/run` of 1bc415d on a clean clone with an empty HOME ("CI 1bc415d") gave SIGNOFF OPEN with all four faults caught and 1069 tests passed, and printed 230 core-minutes and 77 minutes of wall time, three benches at once on eight cores, so `.ci/run` exited 1 on its CPU budget alone. Other runs of this session shared the machine for parts of it: a model bench and its fault at tt for about 5 minutes while the first loop points ran, and five loop points for about 8 minutes while the crossed loop points ran. The loop bench took 94.1 core-minutes against 44.3 in CI 9c635b3. The other bench points took 134.7 against 154.9 there, so this host ran about 13 % faster than that of CI 9c635b3, and the same work without the second loop transient (about 42 core-minutes of the loop's 94.1) would have printed about 188.

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 22, ff_hot_fin_ghz_3.2 22, ss_cold_fin_ghz_2.4 59, ss_cold_fin_ghz_3.2 49, tt_fin_ghz_2.4 23, tt_fin_ghz_3.2 17 | 3.2 |
| flow | 1 | tt 349 | 5.8 |
| interp | 6 | ff_hot_fin_ghz_2.4 290, ff_hot_fin_ghz_3.2 261, ss_cold_fin_ghz_2.4 300, ss_cold_fin_ghz_3.2 254, tt_fin_ghz_2.4 300, tt_fin_ghz_3.2 235 | 27.3 |
| logic | 1 | tt 103 | 1.7 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 811, ff_hot_fin_ghz_2.4 769, ff_hot_fin_ghz_3.2 650, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 572, ss_cold_fin_ghz_2.4 751, ss_cold_fin_ghz_3.2 720, tt_fin_ghz_2.4 705, tt_fin_ghz_3.2 667 | 94.1 |
| model | 5 | ff_hot 103, ff_hot_temp_-40 184, ss_cold 79, ss_cold_temp_125 92, tt 96 | 9.2 |
| monitor | 6 | ff_hot_fin_ghz_2.4 135, ff_hot_fin_ghz_3.2 125, ss_cold_fin_ghz_2.4 133, ss_cold_fin_ghz_3.2 121, tt_fin_ghz_2.4 111, tt_fin_ghz_3.2 107 | 12.2 |
| power | 1 | tt_fin_ghz_3.2 224 | 3.7 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 137, ff_hot_fin_ghz_3.2 183, ss_cold_fin_ghz_2.4 143, ss_cold_fin_ghz_3.2 161, tt_fin_ghz_2.4 163, tt_fin_ghz_3.2 284 | 17.9 |
| spacing | 6 | ff_hot_fin_ghz_2.4 432, ff_hot_fin_ghz_3.2 342, ss_cold_fin_ghz_2.4 409, ss_cold_fin_ghz_3.2 339, tt_fin_ghz_2.4 414, tt_fin_ghz_3.2 276 | 36.9 |
| tuning | 3 | ff_hot 164, ss_cold 194, tt 168 | 8.8 |
| model (cloop_decade_small) | 1 | tt 101 | 1.7 |
| divider (div8_third_stage_clock) | 1 | tt_fin_ghz_3.2 21 | 0.4 |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 271 | 4.5 |
| logic (logic_search_same_band) | 1 | tt 88 | 1.5 |
| all that print their CPU | 53 | | 228.8 |

What remains: the exact subtraction needs the pre-step part of every loop point twice, about 45 core-minutes at this host's speed. A controlling process that stops libngspice at the step (`stop when`), forks, and resumes each copy with and without the step would run the pre-step part once and keep the subtraction exact. It was tried on a three-inverter chain with a PWL input only (ctypes on /usr/local/lib/libngspice.so, the step put in by `alter @vsrc[pwl] = [...]` in the forked copy after `delete all`, scripts in /tmp/w/fork): both copies ran and wrote their waveforms, but the copy that kept its source took three time points more than an uninterrupted run after `resume`, and the altered copy differed from a run of the same source from time zero by up to 13 mV on an edge. The two copies still share every point before the step, so the subtraction stays exact, but the loop figures would move from those of two separate runs. It is not in the bench, because no sign-off run has carried it.

### Branched loop transient

The loop bench now runs the part before the step once. `python/parade_tap/branch.py` runs the deck in the ngspice library in a worker process, stops it at the first time point after the start of the step cycle (`stop when time > ...`), forks, and resumes each copy, one after the other: the run without the step as it is, and the run with the step after `alter @vsel[dc] = 1`, which switches the input clock from the unstepped PWL to the stepped one (doc/failures/loop-branch-clock-alter.md). Each branch writes the whole run, the shared part included, so the check that the two runs agree to the last digit before the step still holds and still runs. The worker's time-out ends both branches.

Tolerance, set before the runs: every point locked as before, the static and spacing errors the same, the bandwidth within the window, and the CPU down by at least a quarter. The bandwidth was not held to a tolerance, because the fit ends where the response falls to 5 % of its peak, 0.09 to 0.14 ps, and the two readings differ there by the noise of the runs after the step (about 0.02 ps at the loop's Newton tolerances), so the end of the fit moves by a period.

| Point | Before: bandwidth, model error, CPU (CI 1bc415d) | After: bandwidth, model error, CPU |
|---|---|---|
| tt, 2.4 GHz | 104.1 MHz, 128.9 %, 705 s | 101.7 MHz, 129.3 %, 441 s |
| tt, 3.2 GHz | 99.48 MHz, 132.9 %, 667 s | 104.5 MHz, 132.9 %, 443 s |
| ss_cold, 2.4 GHz | 94.47 MHz, 135.9 %, 751 s | 93.41 MHz, 136.8 %, 481 s |
| ss_cold, 3.2 GHz | 81.7 MHz, 131.9 %, 720 s | 78.34 MHz, 131.8 %, 482 s |
| ff_hot, 2.4 GHz | 80.23 MHz, 136.9 %, 769 s | 79.15 MHz, 137.2 %, 497 s |
| ff_hot, 3.2 GHz | 100.6 MHz, 137.8 %, 650 s | 101.4 MHz, 138.3 %, 410 s |
| ss_cold, 2.4 GHz, rspread = cspread = 0.8 | 203.9 MHz, 121.5 %, 572 s | 206.7 MHz, 121.5 %, 341 s |
| ff_hot, 3.2 GHz, rspread = cspread = 1.2 | no figure, 145.3 %, 811 s | no figure, 145.6 %, 524 s |

Every point locked, with the static error, the locked spacing error, the lock VCTRL and the sampler clock delay the same to the printed digit. The response after the step agreed with that of the two separate runs within 0.02 ps period by period (tt, 3.2 GHz: +2.72, +2.39, +1.97, +1.58 ps from the peak against +2.72, +2.39, +1.97, +1.59 ps). The after runs are `signoff sim signoff/parade_tap.toml loop --corner C --at fin_ghz=F --at rspread=S --at cspread=S -j 1` on a copy of the tree with the branched run, all eight at once on eight cores (/tmp/f1/runs). The points took 3,619 s against 5,645 s in CI 1bc415d, but the host ran faster than then. Side by side with the tree of 874f5bc, which runs the two transients, at tt 2.4 GHz and ss_cold 3.2 GHz (/tmp/ab/runs_old and runs_new), the first transient of the old tree took 238 and 252 s of wall time and the branched transients of the new one 318 and 358 s, and the points took 570 and 598 s against 372 and 410 s of CPU; the old tree's second transients ran while eight more loop points had started, so the fair comparison is the transients, 0.67 and 0.71 of two runs, and a point about 0.7 of its CPU before. At the speed of CI 1bc415d that takes the loop bench from 94.1 to about 66 core-minutes.

### Second warm run of a seed at 3 ps, not kept

Tolerance, set before the runs: the printed static_error_ps and error_ps within 0.35 ps of CI 1bc415d, every seed in the same band and each seed's lock VCTRL within 0.3 mV. With the second warm run of each seed at 3 ps, like the first, every seed kept its band, but the printed static error moved by -0.13 to +0.87 ps (ss_cold, 3.2 GHz: 9.881 to 10.75 ps), a seed's static error by up to 1.19 ps and its lock VCTRL by up to 0.6 mV (ff_hot, 2.4 GHz), because the second run sits next to each seed's lock and sets where the lock is placed between the two. The cut was not kept. Runs: `signoff sim signoff/parade_tap.toml spacing --corner C --at fin_ghz=F -j 1` on a copy of the tree with the change (/tmp/s1/runs), six at once beside two loop points.

### Loop settling margin of 1.0, not kept

Tolerance, set before the runs: the static and locked spacing errors within 0.05 ps of the branched runs above, and every point locked. With SETTLE_MARGIN at 1.0 in place of 1.3 the step came 4 to 9 cycles earlier (tt, 2.4 GHz: cycle 49 against 52) and a point took about 8 % less CPU, but the static error of the 20 periods before the step rose by 0.09 to 0.19 ps (tt, 3.2 GHz: 0.375 to 0.570 ps; ff_hot, 3.2 GHz: 1.096 to 1.23 ps), because the tail of the acquisition still lay in the window. The margin stays at 1.3. Runs: /tmp/m1/runs, on a copy of the tree with the branched transient and the margin changed, eight at once.

### CI def897e (171 core-minutes in all)

A `.ci/run` of def897e, with the branched loop transient, on a clean clone with an empty HOME and nothing else running on the machine ("CI def897e"), gave SIGNOFF OPEN with all four faults caught and 1090 tests passed, and printed 171 core-minutes and 58 minutes of wall time, three benches at once on eight cores, so `.ci/run` passed its CPU budget. Every figure of CI 1bc415d came back but the loop bandwidths and model errors above (model_agreement 129.3 to 138.3 %). The bench points other than the loop took 119.1 against 134.7 core-minutes in CI 1bc415d, so this host ran about 12 % faster than that one; the loop took 51.0 against 94.1, and the same work at the speed of CI 1bc415d would have printed about 194.

| Bench | Points | CPU of each point (s) | Sum (core-minutes) |
|---|---|---|---|
| divider | 6 | ff_hot_fin_ghz_2.4 18, ff_hot_fin_ghz_3.2 17, ss_cold_fin_ghz_2.4 50, ss_cold_fin_ghz_3.2 41, tt_fin_ghz_2.4 18, tt_fin_ghz_3.2 15 | 2.6 |
| flow | 1 | tt 277 | 4.6 |
| interp | 6 | ff_hot_fin_ghz_2.4 291, ff_hot_fin_ghz_3.2 238, ss_cold_fin_ghz_2.4 261, ss_cold_fin_ghz_3.2 234, tt_fin_ghz_2.4 282, tt_fin_ghz_3.2 207 | 25.2 |
| logic | 1 | tt 87 | 1.4 |
| loop | 8 | ff_hot_cspread_1.2_fin_ghz_3.2_rspread_1.2 499, ff_hot_fin_ghz_2.4 389, ff_hot_fin_ghz_3.2 329, ss_cold_cspread_0.8_fin_ghz_2.4_rspread_0.8 300, ss_cold_fin_ghz_2.4 419, ss_cold_fin_ghz_3.2 376, tt_fin_ghz_2.4 374, tt_fin_ghz_3.2 376 | 51.0 |
| model | 5 | ff_hot 91, ff_hot_temp_-40 149, ss_cold 83, ss_cold_temp_125 80, tt 94 | 8.3 |
| monitor | 6 | ff_hot_fin_ghz_2.4 93, ff_hot_fin_ghz_3.2 90, ss_cold_fin_ghz_2.4 96, ss_cold_fin_ghz_3.2 89, tt_fin_ghz_2.4 114, tt_fin_ghz_3.2 79 | 9.3 |
| power | 1 | tt_fin_ghz_3.2 168 | 2.8 |
| reset | 1 | tt none | none printed |
| ripple | 6 | ff_hot_fin_ghz_2.4 138, ff_hot_fin_ghz_3.2 187, ss_cold_fin_ghz_2.4 121, ss_cold_fin_ghz_3.2 161, tt_fin_ghz_2.4 130, tt_fin_ghz_3.2 231 | 16.1 |
| spacing | 6 | ff_hot_fin_ghz_2.4 367, ff_hot_fin_ghz_3.2 313, ss_cold_fin_ghz_2.4 364, ss_cold_fin_ghz_3.2 261, tt_fin_ghz_2.4 316, tt_fin_ghz_3.2 288 | 31.8 |
| tuning | 3 | ff_hot 181, ss_cold 201, tt 182 | 9.4 |
| model (cloop_decade_small) | 1 | tt 83 | 1.4 |
| divider (div8_third_stage_clock) | 1 | tt_fin_ghz_3.2 16 | 0.3 |
| flow (flow_fast_corner_slow_liberty) | 1 | tt 270 | 4.5 |
| logic (logic_search_same_band) | 1 | tt 76 | 1.3 |
| all that print their CPU | 53 | | 170.1 |
