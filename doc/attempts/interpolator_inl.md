# interpolator_inl

The specification asks for an interpolator INL of at most 4 ps over all 128 codes, on a transistor bench, at every corner and at 2.4 and 3.2 GHz.

## How the interp bench measures it

The interp bench runs pt_interp on the tap lines of the transistor line at the lock point that the band search accepts (pt_reg, pt_line and the restorers and samplers of pt_core, the input buffer and pt_bias). CKOUT carries its load in pt_dll, which is the monitor sampler pt_sampler_n with CK and CKB on its inputs, and the wire load of the net. The lane inputs come from the RTL decoder in Icarus. After six periods at code 0, the code steps once every T × 129/128, so that each CKOUT edge falls at the same place in its window, a quarter period after the code before it.

Each CKOUT rising edge is timed against the CK rising edge before it. The ideal line rises T/128 a code, and the step from code 127 back to code 0 counts as one step, so the tap spacing of the line and its wrap are part of the figure. `inl_ps` is the largest distance from the endpoint line, which passes through code 0. The bench also prints the best-fit INL (the same line moved to the mean deviation), the DNL, the tap spacing error at the lock point and the deviation of the pure-tap codes 0, 16, … 112.

The operating point of a deck that holds pt_sampler_n often fails, and at the tt 2.4 GHz lock point it failed even without the sampler when the solver ran without a shunt. The bench therefore finds the operating point at code 0 without the sampler, with the solver options of the lock search, and starts the sweep from those node voltages with `uic`, the sampler set to its precharge levels (OP, ON, DP and DN at VDD, Q low).

## Baseline

These figures come from the earlier bench, which loaded CKOUT with the clock-pin gates of the sampler alone and started from a plain operating point. Every figure is from the schematic, run with `signoff sim signoff/parade_tap.toml interp --corner CORNER -j 1`.

| Corner | f (GHz) | Band | VCTRL (V) | inl_ps (endpoint) | Best-fit INL (ps) | DNL (ps) | Tap spacing error (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 2 | 0.5383 | 4.91 | 3.43 | 0.92 | 0.68 | 366 |
| tt | 3.2 | 1 | 0.5400 | 4.26 | 2.13 | 0.93 | 0.51 | 243 |
| ss_cold | 2.4 | 0 | 0.5293 | 5.79 | 3.08 | 1.04 | 2.75 | 317 |
| ss_cold | 3.2 | 0 | 0.5683 | 5.15 | 4.06 | 1.16 | 0.58 | 254 |
| ff_hot | 2.4 | 3 | 0.4268 | 5.22 | 3.37 | 0.96 | 0.87 | 292 |
| ff_hot | 3.2 | 3 | 0.4963 | 3.30 | 1.97 | 0.84 | 0.76 | 268 |

The ss_cold 3.2 GHz point was run alone with `--at fin_ghz=3.2`, after the lock search had learned to retry a failed operating point. Before that its line run at VCTRL 0.5377 V failed with "timestep too small" and the point gave no figure.

Two errors add up. The larger is an offset between the two muxes on the transistor taps: the pure-tap codes on the odd mux (16, 48, 80, 112) sit 2 to 5 ps later than codes 0 and 32 on the even mux, because the single-ended edges of a tap pair are skewed with a sign that alternates from tap to tap (failure note "Interpolator delay alternates between even and odd taps"). Code 0 is one of the early codes, which is why the endpoint INL is about 1.5 to 2.7 ps above the best-fit INL. The second is the bow inside each sector that the review of the first loop found with ideal taps. It is small at tt, where the steps of a sector run from 3.1 to 3.8 ps, and largest at ff_hot and 2.4 GHz, where they fall from 4.2 ps at the start of a sector to 2.9 ps near its end.

## Results with the sampler on CKOUT

Every figure is from the schematic, run with `signoff sim benches/outside_ci.toml interp --corner CORNER --at fin_ghz=F --out DIR -j 1` with the bench of commit 89a5540, trap at 2 ps, the lock point from the lock table.

| Corner | f (GHz) | Band | VCTRL (V) | inl_ps (endpoint) | Best-fit INL (ps) | DNL (ps) | Tap spacing error (ps) | Codes 16, 48, 80, 112 against codes 0 and 32 (ps) | CPU (s) | Lock search (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 2 | 0.5374 | 4.76 | 3.22 | 0.89 | 0.92 | 2.2 to 4.8 late | 387 | 27 |
| tt | 3.2 | 1 | 0.5389 | 4.11 | 2.54 | 0.81 | 0.61 | 1.6 to 4.1 late | 306 | 20 |
| ss_cold | 2.4 | 0 | 0.5286 | 5.23 | 2.79 | 0.98 | 2.83 | 3.1 to 5.2 late | 348 | 11 |
| ss_cold | 3.2 | 0 | 0.5683 | 4.67 | 4.09 | 0.96 | 0.61 | 1.5 to 4.7 late | 300 | 11 |
| ff_hot | 2.4 | 3 | 0.4253 | 5.63 | 3.50 | 0.95 | 1.09 | 1.7 to 3.1 late | 374 | 22 |
| ff_hot | 3.2 | 3 | 0.4944 | 2.93 | 1.87 | 0.68 | 0.65 | 1.3 to 2.8 late | 287 | 21 |

interpolator_inl is met at ff_hot 3.2 GHz and missed at the other five points. Against the CI run of 17adbac, which ran the earlier bench at 4 ps and gave 4.89, 4.22, 5.37, 5.15, 6.21 and 3.43 ps at the same points, every figure fell by 0.1 to 0.6 ps. These runs do not separate the effect of the sampler's load from that of the shorter step. At ff_hot 2.4 GHz the worst code lies inside a sector, where the bow adds to the mux offset. The late codes of the odd mux are still the larger error at every point.

## Integration step

With pt_sampler_n on CKOUT, every run with trap at 4 ps or 3 ps, and with gear at 4 ps, stopped with "timestep too small" between 0.3 and 28 ns into the tt 2.4 GHz sweep, each time as CKOUT rose and the sampler started to evaluate. The solver names CKIN, but the cause is in the sampler: a short deck that stopped at 0.29 ns ran through when the wire capacitance of DP and DN alone was raised to 1 fF, and also when the NOR latch was left out. A larger gmin and rshunt did not move the stop, and a tighter charge tolerance (chgtol 1e-16) or a cshunt of 0.01 fF or 0.05 fF on every node only moved it later into the sweep. Gear at 3 ps ran through ss_cold and ff_hot at 2.4 GHz and ss_cold at 3.2 GHz, but stopped at 28.4 ns at tt 2.4 GHz and at 19.1 ns at tt 3.2 GHz. The bench therefore runs trap at 2 ps, which has not stopped, and repeats a run that stops all the same with gear at 2 ps.

At tt 2.4 GHz (band 2, VCTRL 0.5374 V) gear at 3 ps, where it ran through, gave inl_ps 4.80 and a best-fit INL of 3.42 ps against 4.77 and 3.23 ps with trap at 2 ps, and took 263 s against 356 s for the sweep. These two runs were made outside signoff with the lock point fixed, with the header and cells of the corner in SIGNOFF_HEADER and SIGNOFF_NETLIST.

## CPU of the bench

The runs of this section cut the CPU of the bench and are not attempts at the row. No circuit changed, and a cut was kept only when inl_ps and every other figure that the bench prints in ps moved by at most 0.05 ps at tt 2.4 GHz, tt 3.2 GHz and ss_cold 2.4 GHz. The point CPU is the bench's `cpu_s`, the lock search is its share up to the lock point, and the sweep is the CPU after the lane operating point, which is almost all ngspice. Every figure is from the schematic.

### Where the time goes

The sweep takes 80 to 95 % of a point. A 6 ns piece of the tt 2.4 GHz sweep deck of the baseline run below, run alone with `ngspice -b` and `rusage all` in /tmp/pt/interp/study, spent 27.2 s of its 29.5 s loading the matrix (the BSIM-CMG evaluations), 0.9 s factoring and 0.3 s solving its 1801 equations. It made 3231 time points, one every 1.86 ps, so the 2 ps maximum step sets their number, and 11206 Newton iterations, about 3.5 a point. Looser Newton tolerances on the same piece gave:

| Options added | Newton iterations |
|---|---|
| none | 11206 |
| reltol=2e-3 | 10954 |
| reltol=3e-3 | 10771 |
| reltol=1e-2 | 10355 |
| reltol=3e-3 vntol=1e-4 abstol=1e-9 | 10360 |

Close to three iterations a point remain at any tolerance, so the CPU follows the simulated time (about 135 periods) at 2 ps. The Python side of a point (wave reading and figures) takes under 1 s, and none of the runs below repeated its sweep for a missed fixed-delay guess.

### Candidates

The baseline and the runs at 2.5 ps and 3 ps confirmed the lock table (1 or 2 line runs). The runs with two settle periods and with reltol 3e-3 searched the lock point in their own run (4 to 6 line runs) and found the same lock points as the table.

| Candidate | Point | inl_ps | Best-fit INL (ps) | DNL (ps) | Tap spacing error (ps) | PH8 - PH0 - T (ps) | PH0 drift (ps) | Lock search (s) | Sweep (s) | Point CPU (s) | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Baseline | tt 2.4 GHz | 4.762 | 3.22 | 0.89 | 0.92 | -0.87 | +0.02 | 16 | 288 | 306 | base_tt24 |
| Baseline | tt 3.2 GHz | 4.112 | 2.54 | 0.81 | 0.61 | -1.85 | +0.04 | 13 | 219 | 233 | base_tt32 |
| Baseline | ss_cold 2.4 GHz | 5.233 | 2.79 | 0.98 | 2.83 | +0.94 | +0.11 | 11 | 298 | 313 | base_ss24 |
| Trap at 2.5 ps | tt 2.4 GHz | 4.770 | 3.23 | 0.89 | 0.94 | -0.85 | +0.02 | 13 | 234 | 248 | s25_tt24 |
| Trap at 2.5 ps | tt 3.2 GHz | 4.038 | 2.47 | 0.83 | 0.61 | -1.80 | +0.04 | 12 | 194 | 208 | s25_tt32 |
| Trap at 2.5 ps | ss_cold 2.4 GHz | 5.206 | 2.75 | 0.97 | 2.84 | +0.95 | +0.11 | 9 | 240 | 252 | s25_ss24 |
| Trap at 3 ps | tt 2.4 GHz | 4.785 | 3.25 | 0.85 | 0.98 | -0.81 | +0.02 | 13 | 329 | 342 | s30_tt24 |
| Two settle periods | tt 2.4 GHz | 4.899 | 3.36 | 1.15 | 0.92 | -0.87 | +3.40 | 41 | 265 | 308 | st2_tt24 |
| Two settle periods | tt 3.2 GHz | 3.310 | 2.52 | 0.81 | 0.61 | -1.85 | +3.78 | 25 | 211 | 237 | st2_tt32 |
| reltol 3e-3 | tt 2.4 GHz | 4.764 | 3.22 | 0.89 | 0.92 | -0.87 | +0.02 | 42 | 270 | 313 | rel3_tt24 |
| reltol 3e-3 | tt 3.2 GHz | 4.109 | 2.54 | 0.81 | 0.61 | -1.85 | +0.04 | 25 | 208 | 233 | rel3_tt32 |
| reltol 3e-3 | ss_cold 2.4 GHz | 5.236 | 2.79 | 0.97 | 2.83 | +0.94 | +0.11 | 36 | 268 | 307 | rel3_ss24 |

Each run was `signoff sim benches/outside_ci.toml interp --corner CORNER --at fin_ghz=F -j 1 --out /tmp/pt/interp/FOLDER` in a copy of the repository at commit d43f661 (baseline, 2.5 ps and 3 ps) or 5210d58 (two settle periods, reltol 3e-3). In that copy the bench took its step, its number of settle periods and its added solver options from the environment (STUDY_STEP, STUDY_SETTLE, STUDY_OPTIONS), added `acct` to its options and printed its CPU after the operating point and the phase of every code 0 edge.

Only reltol 3e-3 was kept. It moved no figure by more than 0.01 ps and took 6 % off the tt 2.4 GHz sweep, 5 % off the tt 3.2 GHz sweep and 10 % off the ss_cold 2.4 GHz sweep.

Trap at 2.5 ps took a fifth off every sweep and moved the tt 2.4 GHz and ss_cold 2.4 GHz figures by 0.04 ps at most, but it moved inl_ps at tt 3.2 GHz by 0.074 ps and the best-fit INL there by 0.07 ps, so it was not kept. At 3 ps the KLU run stopped at 28.0 ns with "timestep too small" and was repeated without KLU, which ran through but cost more than the baseline.

Two settle periods leave the line far from its running state after the start with `uic`, so code 0 and PH0 moved by 3 to 4 ps and inl_ps by 0.14 ps at tt 2.4 GHz and by 0.80 ps at tt 3.2 GHz. The phases of the code 0 edges of the reltol runs show why fewer than six periods cannot be used:

| Point | Code 0 edge after CK in the settle periods and the period before the first switch (ps) |
|---|---|
| tt 3.2 GHz | 190.25, 175.05, 179.85, 180.72, 180.56, 180.28, 180.06 |
| ss_cold 2.4 GHz | 250.23, 223.70, 233.31, 237.45, 238.82, 239.26, 239.38 |

The edge of the fifth period still lies 0.5 ps (tt 3.2 GHz) and 0.6 ps (ss_cold 2.4 GHz) from that of the seventh, so four settle periods would move code 0 by far more than 0.05 ps. Even after six periods the edge moves by up to 0.4 ps a period (ff_hot 3.2 GHz in the table below), so the bench prints that movement as a note (the code 0 edge of the last settle period against the one before it).

A shorter tail and fewer saved vectors were not run. The run ends 0.1 T after the last window, under 0.1 % of the sweep, and the Python side that reads the saved vectors takes under 1 s. A fixed delay measured from the first periods would only save the repeated sweep, which no run needed.

Two earlier results bear on the step. At 4 ps without the sampler the sweep alone took 175 to 246 s of wall time in the CI run of 17adbac. Gear at 3 ps, where it ran through, saved a quarter of the tt 2.4 GHz sweep but moved inl_ps by 0.28 ps at ss_cold 2.4 GHz (5.51 against 5.23 ps).

### Sign-off points

The bench of commit d7ea1e7 (reltol 3e-3), with the short lock search of commit 0a2150c in its own run, gave at the six points with `signoff sim benches/outside_ci.toml interp --corner tt,ss_cold,ff_hot --at fin_ghz=2.4,3.2 -j 2 --out /tmp/pt/interp/final`:

| Corner | f (GHz) | Band | VCTRL (V) | inl_ps | Best-fit INL (ps) | DNL (ps) | Tap spacing error (ps) | Code 0 moved in the last settle period (ps) | Line runs | Lock search (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 2 | 0.5373 | 4.805 | 3.37 | 0.89 | 1.24 | -0.04 | 5 | 37 | 315 |
| tt | 3.2 | 1 | 0.5389 | 4.109 | 2.54 | 0.81 | 0.61 | -0.22 | 4 | 27 | 249 |
| ss_cold | 2.4 | 0 | 0.5286 | 5.231 | 2.80 | 0.97 | 2.80 | +0.12 | 4 | 34 | 309 |
| ss_cold | 3.2 | 0 | 0.5683 | 4.664 | 4.09 | 0.96 | 0.61 | -0.14 | 5 | 40 | 263 |
| ff_hot | 2.4 | 3 | 0.4253 | 5.565 | 3.47 | 0.95 | 1.08 | -0.13 | 6 | 40 | 300 |
| ff_hot | 3.2 | 3 | 0.4945 | 2.902 | 1.79 | 0.68 | 0.63 | -0.42 | 8 | 48 | 261 |

A point takes 249 to 315 s of CPU and the six take 28.3 core-minutes (tools/bench_cpu.py on that run), so the 200 s aimed at is missed by up to 58 %. No sweep was repeated. At tt 2.4 GHz the short search accepted VCTRL 0.5373 V with REF to FB 417.4 ps, where the lock table held 0.5374 V and 417.0 ps. That lock point, not the solver options, moved the best-fit INL there by 0.15 ps and the tap spacing error by 0.32 ps (see the reltol run at tt 2.4 GHz above, which searched to the lock point of the table).

## Attempts

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | Summing capacitors Cp and Cn raised from 40 fF to 60 fF (times cspread), the value that a band-switched load would add in bands 2 and 3 | ff_hot 2.4 GHz (band 3, VCTRL 0.4255 V): inl_ps 4.47 against 5.22, best-fit INL 2.82 against 3.37 ps. The steps of sector 4 run from 3.0 to 3.8 ps in place of 2.8 to 4.0 ps, and the pure-tap codes of the odd mux still sit 2.3 to 3.6 ps late | interp bench outside signoff with the changed cell and the header and cells of the corner in SIGNOFF_HEADER and SIGNOFF_NETLIST, `SIGNOFF_CORNER=ff_hot SIGNOFF_FIN_GHZ=2.4 python3 benches/interp.py`, schematic |
| 2 | The odd mux takes each odd tap inverted from the tap half a period away: ODD0 selects NH5 on the OUTN side and PH5 on the OUTP side in place of PH1 and NH1, and likewise ODD1 tap 7, ODD2 tap 1 and ODD3 tap 3. Every tap line still drives one 8-fin gate in the odd mux, so the input capacitance is unchanged | tt 2.4 GHz (band 2, VCTRL 0.5374 V): inl_ps 9.12 against 4.87 with the cell unchanged, the pure-tap codes of the odd mux 6.7 to 9.1 ps later than codes 0 and 32 in place of 2.4 to 4.9 ps. Not kept | interp bench outside signoff with the changed cell in SIGNOFF_NETLIST, the lock point fixed, CKOUT loaded by the clock-pin gates as in the baseline, trap at 4 ps, started from the operating point with `uic`, schematic |
| 3 | A one-fin pmos_slvt from each mux's common tail (TE and TO) to OUTP and another to OUTN, gates at VSS, so that the tail current has a path to both summing nodes while both devices of the selected pair are off. The tap lines see no change | tt 2.4 GHz (band 2, VCTRL 0.5374 V): inl_ps 5.28 against 4.87, best-fit INL 3.72 against 3.51 ps. The pure-tap codes of the odd mux came 1 ps closer (1.9 to 3.8 ps late), but the steps of a sector now fall from 3.7 to 4.1 ps at its start to 2.9 ps near its end, and the worst code is 86, inside sector 5. Not kept | as attempt 2 |

The larger capacitors were not kept in pt_interp. At ss_cold (3.6 kΩ and 72 fF) the summing time constant would reach about 260 ps, well past the 156 ps half period at 3.2 GHz, so the load must be switched with the band (for example on B1, bands 2 and 3), which adds ports to pt_interp and to every instance of it. Attempt 1 also shows that the bow alone cannot close the row: with it reduced, the mux offset described in that failure note still leaves 4.47 ps.

Attempt 2 tested whether the odd taps are skewed the other way on their opposite edge. The result implies that they are not: on the edge where PH falls and NH rises, the falling rail of an odd tap leads by even more, so the odd mux lost more of the boost that the even mux gets when the rail on its OUTN side switches first. A mux input that ignores the order of the two single-ended edges is therefore needed, or aligned rails at the tap buffer. Attempt 3 shows that a common-mode path for the tail current does shrink the offset, by about 1 ps with one fin to each side, but it also takes part of the differential current from the summing nodes, which deepens the bow, so it needs the band-switched summing load with it. The next attempts are, in order: a cross-coupled pair on the tap lines in pt_tapbuf to remove the alternating skew, a smaller common-source node under each mux pair so that less charge is stored while both devices are off, then the band-switched summing load, each judged at all six points.
