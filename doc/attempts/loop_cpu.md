# Loop bench CPU

The loop bench simulates the whole pt_dll on transistors at every corner and input frequency, so its transient sets the CPU of the sign-off. Nearly all of that time is spent loading the BSIM-CMG devices: in a 20-cycle run at tt and 3.2 GHz the load took 122 s of 136 s, at 3.3 Newton iterations a time point, and the time points sat at the maximum step almost everywhere. Only fewer time points cut the cost, either through fewer cycles or through a longer maximum step.

The reference is the deck of the first sign-off on the present netlist, at a 1 ps step. It chose its band with its own tuning sweeps, preset VCTRL where the sweep put the line 12 % of a period short, raised PDEN at 1.5 ns and stepped the input phase by T/16 at cycle 60 of 85. Its bandwidth came from the decay after the step. Every run below is a schematic run at tt. Attempts 0 to 7 ran on the netlist before the pump's preset divider was added, and attempts 8 and 9 on the netlist with it. The first sign-off printed 76.7 MHz at tt and 3.2 GHz, and the same deck and step fit gave 128.7 MHz in attempt 0.

| Attempt | What changed | CPU | Static error, spacing, bandwidth | Run |
|---|---|---|---|---|
| 0 | Reference at 3.2 GHz (band 0) | point 780 s, of which the band sweep 141 s and the transient 639 s (7.5 s a cycle) | 2.49 ps, 2.40 ps, 128.7 MHz (88.1 MHz when fitted to the settling from the preset) | `signoff sim signoff/parade_tap.toml loop --corner tt --at fin_ghz=3.2 --out /tmp/pt/h4/base32 -j 1` |
| 0 | Reference at 2.4 GHz (band 1) | point 1231 s, of which two band sweeps 295 s and the transient 936 s (11.0 s a cycle) | 2.50 ps, 2.88 ps, 89.7 MHz (108.9 MHz from the settling) | the same with `--at fin_ghz=2.4 --out /tmp/pt/h4/base24` |
| 1 | `.save` of the 45 vectors that the figures read, 20 cycles at 3.2 GHz | 136 s against 119 s without it | no figures (20 cycles) | /tmp/pt/h4/exp/cost_save20 and cost_base20 |
| 2 | `reltol=3e-3 vntol=1e-5 abstol=1e-10` on top of attempt 1 | 158 s, Newton iterations 5 % fewer | no figures (20 cycles) | /tmp/pt/h4/exp/cost_rel20 |
| 3 | Maximum step 2 ps on the reference deck at 3.2 GHz | transient 436 s (5.1 s a cycle) | 2.46 ps, 2.40 ps, 106 MHz (88.2 MHz from the settling) | /tmp/pt/h4/exp/step2_32 |
| 4 | Preset 5 % short, PDEN at cycle 3, step at cycle 48 of 58, bandwidth from the settling, 1 ps, 3.2 GHz | transient 492 s (8.5 s a cycle) | 2.42 ps, 2.45 ps, 127.3 MHz | /tmp/pt/h4/exp/new32_1p |
| 5 | Attempt 4 at 2 ps | transient 268 s (4.6 s a cycle) | 2.38 ps, 2.42 ps, 127.7 MHz | /tmp/pt/h4/exp/new32_2p |
| 6 | Attempt 4 at 2.4 GHz (band 1), step at cycle 40 of 48, 1 ps | transient 521 s (10.9 s a cycle) | 2.40 ps, 2.19 ps, 133.0 MHz | /tmp/pt/h4/exp/new24_1p |
| 7 | Attempt 6 at 2 ps | transient 291 s (6.1 s a cycle) | 2.38 ps, 2.17 ps, 133.4 MHz | /tmp/pt/h4/exp/new24_2p |

The machine was shared by other runs throughout, so CPU figures of the same deck differ by up to 20 % between runs.

With the band and preset taken from the fitted model, the bench runs the model fit at the start of every point. The band is the one that the search rule of the control table accepts, so the points lock higher in VCTRL than in the first sign-off.

| Attempt | What changed | CPU | Static error, spacing, bandwidth | Run |
|---|---|---|---|---|
| 8 | Model fit, band from the search rule, preset 5 % short on the fitted curve, 2 ps, step cycle from the model's bandwidth, 2.4 GHz (band 3) | point 698 s, of which the fit about 300 s and the transient 393 s (59 cycles) | 0.81 ps, 1.28 ps, 79.6 MHz | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt -j 2` |
| 8 | The same at 3.2 GHz (band 2) | point 664 s, transient 357 s (67 cycles) | not locked, because the line started long (see the failure note on the loop preset) | the same |
| 9 | Preset 12 % short, bandwidth fitted within 5 % of a period from lock, 2.4 GHz (band 3) | point 731 s, of which the fit 319 s and the transient 411 s (64 cycles) | 0.82 ps, 0.98 ps, 64.3 MHz | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt2 -j 2` |
| 9 | The same at 3.2 GHz (band 2) | point 665 s, of which the fit 294 s and the transient 370 s (74 cycles) | 0.07 ps, 1.07 ps, 56.4 MHz | the same |
| 9 | ff_hot and 3.2 GHz (band 3), preset 12 % short | point 622 s, of which the fit 312 s and the transient 309 s (68 cycles) | 2.55 ps, 2.96 ps, 89.4 MHz | `signoff sim signoff/parade_tap.toml loop --corner ff_hot --out /tmp/pt/h4/ff_hot -j 1` |
| 10 | Preset 15 % short, with the model fit of the newer block decks, 2.4 GHz (band 3) | point 531 s, of which the fit 197 s and the transient 333 s (69 cycles) | 0.88 ps, 1.34 ps, 65.2 MHz | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt3 -j 2` |
| 10 | The same at 3.2 GHz (band 2) | point 522 s, of which the fit 191 s and the transient 330 s (85 cycles) | 0.05 ps, 1.12 ps, 57.0 MHz | the same |
| 10 | The same at ff_hot and 2.4 GHz (band 3) | point 482 s, of which the fit 201 s and the transient 280 s (57 cycles) | not locked (CLKDIV ripple), 4.35 ps, 4.06 ps, 145.6 MHz | `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=2.4 --out /tmp/pt/h4/ff_hot2 -j 1` |
| 10 | The same at ff_hot and 3.2 GHz (band 3) | point 371 s, of which the fit 126 s and the transient 244 s (73 cycles) | 2.50 ps, 2.35 ps, 65.9 MHz | `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=3.2 --out /tmp/pt/h4/ff_hot3 -j 1` |
| 11 | Bandwidth fitted from a settling on either side, ss_cold and 2.4 GHz (band 0) | point 362 s, of which the fit 90 s and the transient 271 s (63 cycles) | not locked (see the failure note on the loop preset), 0.96 ps, 1.53 ps, 85.7 MHz | `signoff sim signoff/parade_tap.toml loop --corner ss_cold --out /tmp/pt/h4/ss_cold3 -j 2` |
| 11 | The same at ss_cold and 3.2 GHz (band 0) | point 400 s, of which the fit 87 s and the transient 313 s (88 cycles) | 0.52 ps, 1.53 ps, 56.8 MHz | the same |
| 11 | The same at tt and 2.4 GHz (band 3) | point 388 s, of which the fit 93 s and the transient 295 s (69 cycles) | 0.88 ps, 1.34 ps, 65.2 MHz | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt4 -j 1` |
| 11 | The same at tt and 3.2 GHz (band 2) | point 401 s, of which the fit 110 s and the transient 291 s (85 cycles) | 0.05 ps, 1.12 ps, 57.0 MHz | the same |

With the pump codes of 56 to 88 µA, ICP by band 2, 3, 3, 2 and Δ_SR of 0.267 VDD, the bench was run at every point twice: first as before, then with the band curves moved to the settled VREG, which adds two settle decks of about 14 s each to the fit and lets the preset sit 8 % short instead of 15 %.

| Attempt | What changed | CPU a point | Fit, cycles, transient | Run |
|---|---|---|---|---|
| 12 | New pump codes, ICP table and Δ_SR, preset 15 % short | tt 360 and 366 s, ss_cold 384 and 421 s, ff_hot 2.4 GHz 377 s | fit 115 to 126 s, 57 to 83 cycles, transient 235 to 301 s | `signoff sim signoff/parade_tap.toml loop --corner CORNER --out /tmp/pt/corners/l1_CORNER -j 2` (ff_hot: `--at fin_ghz=2.4 --out /tmp/pt/corners/l1_ff24 -j 1`) |
| 13 | Attempt 12 with the settle decks in the fit and the preset 8 % short | tt 352 and 327 s, ss_cold 349 and 389 s, ff_hot 362 and 345 s | fit 126 to 137 s, 54 to 77 cycles, transient 196 to 256 s | the same with the l2_ folders, ff_hot 3.2 GHz in l2_ff32 |
| 14 | Settle decks at the lock point of each clock, ss_cold only, with the machine shared by other runs | ss_cold 474 and 489 s | fit about 200 s, transient 297 and 318 s | `signoff sim signoff/parade_tap.toml loop --corner ss_cold --out /tmp/pt/corners/l6_ss_cold -j 2` |
| 15 | Line sized for matching, up to three points side by side | tt 352 and 317 s, ss_cold 336 and 365 s, ff_hot 349 and 406 s | fit 119 to 164 s, 55 to 79 cycles, transient 190 to 243 s | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --out /tmp/pt/loop2/RUN -j 1` with RUN b_tt24, h_tt32, h_ss24, h_ss32, b_ff24 and h_ff32 |
| 16 | RC filter at each rail sampler input and `.ic` on its node in a copy of the loop bench | ff_hot 2.4 GHz 354 s, ss_cold 2.4 GHz 407 s | fit 142 and 158 s, 55 and 56 cycles, transient 211 and 248 s | the same with RUN x_ff24 and x_ss24 |
| 17 | Loop fit without the interpolator deck, rail filter on 1 MΩ and 10 fF, each point fitting on its own with the machine at a load average of 5 to 8 | tt 413 s, ss_cold 463 s, ff_hot 424 s, all at 3.2 GHz | fit 140 to 146 s, 63 to 79 cycles, transient 278 to 329 s | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=3.2 --out /tmp/pt/loopfast/b_CORNER32 -j 1` |
| 18 | Attempt 17 at 2.4 GHz with every block deck's figures shared from the fits of attempt 17, in a copy of the tree at another path | tt 258 s, ss_cold 270 s, ff_hot 250 s | fit 0 s, 55 and 56 cycles, transient 253 to 274 s | `PARADE_TAP_SHARED_FIT=1 signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=2.4 --out /tmp/pt/loopfast/c_CORNER24 -j 1` |
| 19 | Attempt 18 at 3.2 GHz | tt 220 s, ss_cold 289 s, ff_hot 252 s | fit 0 s, 63 to 79 cycles, transient 222 to 291 s | the same with `--at fin_ghz=3.2 --out /tmp/pt/loopfast/e_CORNER32` |
| 20 | Attempt 19 with the rail filter on 330 kΩ and 30 fF, the machine less loaded | tt 205 s, ss_cold 249 s, ff_hot 227 s | fit 0 s, 63 to 79 cycles, transient 204 to 249 s | the same with `--out /tmp/pt/loopfast/g_CORNER32` |

The closer preset took 2 to 21 cycles off each point, and the settle decks gave back about 28 s of it, so a point still costs 327 to 389 s. The fit alone now takes 126 to 137 s, of which the line deck about 70 s, the settle decks 28 s and the interpolator deck 14 s, and the loop bench does not use the interpolator figure. The figures of every attempt are in doc/attempts/loop_bandwidth_high.md and the other records of this folder.

## What was kept

`.save` gave no CPU, because the device load dominates, but it is kept because the run then holds a few vectors in memory instead of every node. The solver tolerances were dropped, because the iterations hardly fell.

The bandwidth is now fitted to the settling after PDEN instead of the step response. The step response peaks near 3 ps against a CLKDIV ripple of 0.3 to 0.4 ps rms, so its fit ends after a few samples and moves with any change of the deck (128.7 against 106 MHz between 1 ps and 2 ps in attempt 3). A settling from far out runs where S is lower, which gave 88 MHz from 12 % short and 127 MHz from 5 % short in band 0. The preset must be 15 % short, because the fitted curves read the line up to 9 % short, so only the part of the settling within 5 % of a period from lock is fitted, and a settling smaller than 5 ps there is not fitted at all.

A maximum step of 2 ps moved no figure by more than 0.05 ps or 0.4 % against 1 ps at either frequency (attempts 4 to 7), and it nearly halves the CPU. The earlier finding that 3 ps moves the bandwidth concerned the fit to the small step response.

The phase step comes after the settling and the 20-cycle lock window, and its cycle is computed from the model's bandwidth at the point: the settling from the preset down to 0.25 ps at first order, times 1.3. Eight cycles follow the step, which covers the peak of the response and most of its decay for the model comparison. In attempt 9 the error had settled 4 to 6 cycles before the lock window began, with the measured bandwidth below the model's.

## Where it stands

At 2 ps a cycle costs 3.3 to 6.1 s, and a point needs 57 to 88 cycles, because the cycle count follows the model's bandwidth, so the transient takes 240 to 410 s. The model fit adds 90 to 320 s, of which the line deck takes about half; it took about 90 s when the machine was less loaded (attempt 11). A point therefore costs 360 to 730 s, and the limit of 300 s a point is not met. The remaining levers are a faster model fit, a higher bandwidth (the settling and the cycle count scale with it), a preset closer to lock once the fitted curves are closer to the line, a shorter lock window, which changes the lock rule, and a smaller circuit in the loop bench, which the rule that every block is loaded with its next stage forbids. The bench's time-out is 45 minutes, three times the 731 s of the slowest point measured. In `.ci/run` on a clean clone of commit f057b4f, on a machine with no other work, the six points took 504, 511, 477, 502, 432 and 377 s (tt 2.4 and 3.2 GHz, ss_cold, ff_hot), with the same figures as attempt 11, and the whole CI 111 core-minutes.

After attempt 13, the levers left are the interpolator deck in the loop's fit (about 14 s, a figure only the monitor flag uses), one settle deck at the point's own input frequency in place of two (about 14 s), and a bandwidth fit that needs fewer periods after the settling. Together the first two would bring the points to about 300 to 360 s, so the limit of 300 s a point is still not met.

Attempts 17 and 19 ran the same decks and printed the same figures to the last digit, so the CPU of one deck moved by up to 25 % with the load alone (transient 278 against 222 s at tt). The figures of attempts 17 to 19 are in doc/attempts/loop_bandwidth_low.md.

## Shared block deck figures, taken out

The loop, model and logic benches fit the model from the same block decks, so a sign-off run fits each corner three or four times (ten fits for six loop points, three model corners and the logic). Attempts 18 to 20 ran with a cache in model/fit.py that kept the figures of each deck in build/fit_cache, keyed by a hash of everything the deck reads and of no path, so that a later fit on the same inputs took them from there. With it the model bench at tt took 101 s against 200 s and the logic bench 5 s against 132 s, with the same figures (`PARADE_TAP_SHARED_FIT=1 signoff sim signoff/parade_tap.toml model --corner tt --out /tmp/pt/loopfast/d_model_tt -j 1`, and `logic --out /tmp/pt/loopfast/f_logic`).

The cache was then taken out of the code, because the project's sign-off rules have benches share no results and write no cache, and the architecture (Budgets) counts the model fit in the CPU of each loop point. The loop's fit also runs the interpolator deck again: leaving it out saved about 13 s a point but needed a placeholder for a model parameter that the fit no longer measured.

## Lock window

The transient was not shortened. In the waveforms of the CI run of 83ef8d5, the static error still drifts toward lock when the step comes. A lock window that ends four cycles earlier moves the static error by 0.06 to 0.17 ps, and eight cycles earlier by 0.16 to 0.37 ps, for 13 to 34 s of CPU a point.

## Where it stands after attempt 20

A point that fits its own model costs 410 to 460 s on a loaded machine, 140 to 146 s of it the fit (attempt 17, plus about 13 s for the interpolator deck that is back in the fit), so the aim of 300 s a point is missed. The transient alone takes 204 to 329 s, and ss_cold at 3.2 GHz needs 79 cycles because the model's bandwidth sets its settling. Without shared figures, a point at 300 s or less would need a fit of about 50 s and a shorter settling at ss_cold and 3.2 GHz.

## Shorter fit decks

The fit's line and settle decks now run at a 4 ps maximum step and its interpolator and phase detector decks at 2 ps, with every band, step and window of the line deck as before (doc/attempts/bench_cpu.md, Model fit). The fit fell from 131 to 141 s to 94 to 100 s in `python3 -m model.fit` run one after the other on one core, and it took 88.6 to 129.1 s inside the loop points below, where three runs and the flow shared the machine.

| Point | Fit | Cycles, transient | CPU | Locked, static error, spacing, bandwidth, model error | CI 9e49ce2 |
|---|---|---|---|---|---|
| tt, 2.4 GHz (band 2) | 88.6 s | 55, 263 s | 352 s | 1, 1.22 ps, 1.31 ps, 93.7 MHz, 134.6 % | 1, 1.22 ps, 1.31 ps, 93.7 MHz, 135.0 %, 398 s |
| tt, 3.2 GHz (band 1) | 90.0 s | 63, 212 s | 302 s | 1, 1.33 ps, 1.34 ps, 76.1 MHz, 135.3 % | 1, 1.33 ps, 1.34 ps, 76.1 MHz, 136.0 %, 364 s |
| ss_cold, 2.4 GHz (band 0) | 99.0 s | 56, 273 s | 373 s | 1, 0.71 ps, 0.89 ps, 96.1 MHz, 128.2 % | 1, 0.71 ps, 0.89 ps, 96.1 MHz, 128.3 %, 409 s |
| ss_cold, 3.2 GHz (band 0) | 111.6 s | 79, 318 s | 431 s | 1, 0.74 ps, 0.62 ps, 67.2 MHz, 128.0 % | 1, 0.74 ps, 0.62 ps, 67.2 MHz, 128.8 %, 422 s |
| ff_hot, 2.4 GHz (band 3) | 129.1 s | 55, 301 s | 431 s | 1, 1.52 ps, 1.82 ps, 100.7 MHz, 135.9 % | 1, 1.53 ps, 1.96 ps, 101.2 MHz, 130.3 %, 391 s |
| ff_hot, 3.2 GHz (band 3) | 101.2 s | 71, 291 s | 393 s | 1, 0.64 ps, 0.80 ps, 62.1 MHz, 147.6 % | 1, 0.64 ps, 0.80 ps, 62.2 MHz, 148.2 %, 419 s |

The runs are `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F -j 1 --out /tmp/pt/cpu/RUN` on a copy of 5088c83, with RUN loop_tt24, loop_tt32, loopn_ss_cold and loopn_ff_hot. The figures moved by at most 0.02 ps and 0.5 MHz, except at ff_hot and 2.4 GHz. There the model's bandwidth at the point fell from 105.6 to 105.4 MHz with the new fit, which moved the phase step from cycle 46 to 47, so the spacing, read in the last cycle before the step, went from 1.96 to 1.82 ps and the model error from 130.3 to 135.9 %. The same point on the old decks of the same commit gave the CI figures again (1.96 ps, 101.2 MHz, 130.3 %, 54 cycles, RUN loopn_ab_old_ff24). At tt and 3.2 GHz the two decks run side by side gave the same figures but for the model error, 135.3 against 136.0 % (RUN loopn_ab_new and loopn_ab_old).

## One transient, branched at the step

Since the bandwidth is read on the phase-step response less the same run without the step, every loop point needs the run twice after the step. In CI 1bc415d a point ran two whole transients and took 572 to 811 s of CPU (the crossed slow point the most, with 111 periods a run); the six corner points ran 71 to 99 periods a run, of which 19 to 30 follow the step. The bench now runs the part before the step once and branches there (doc/attempts/bench_cpu.md, "Branched loop transient"), and the same eight points took 341 to 524 s. The figures and the cheaper readings that were tried are in doc/attempts/loop_bandwidth_high.md and doc/attempts/bench_cpu.md ("Loop bandwidth on the phase-step response").
