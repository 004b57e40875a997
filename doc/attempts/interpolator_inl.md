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

## Run time

A point took 287 to 387 s of CPU in signoff sim, of which the lock search took 11 to 27 s with the lock table, so the 150 s aimed at is missed by a factor of 2 to 2.6. The sweep covers 135 periods of the whole line and lane (about 700 BSIM-CMG devices), and with the sampler on CKOUT it must run at 2 ps (section "Integration step"), where the earlier bench ran at 4 ps. At 4 ps without the sampler its sweep alone took 175 to 246 s of wall time in the CI run of 17adbac, so a longer step alone would not reach 150 s either. Gear at 3 ps, where it ran through, saved a quarter of the tt 2.4 GHz sweep and moved inl_ps by 0.04 ps there, but by 0.28 ps at ss_cold 2.4 GHz (5.51 against 5.23 ps), which is more than the 0.2 ps allowed.

## Attempts

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | Summing capacitors Cp and Cn raised from 40 fF to 60 fF (times cspread), the value that a band-switched load would add in bands 2 and 3 | ff_hot 2.4 GHz (band 3, VCTRL 0.4255 V): inl_ps 4.47 against 5.22, best-fit INL 2.82 against 3.37 ps. The steps of sector 4 run from 3.0 to 3.8 ps in place of 2.8 to 4.0 ps, and the pure-tap codes of the odd mux still sit 2.3 to 3.6 ps late | interp bench outside signoff with the changed cell and the header and cells of the corner in SIGNOFF_HEADER and SIGNOFF_NETLIST, `SIGNOFF_CORNER=ff_hot SIGNOFF_FIN_GHZ=2.4 python3 benches/interp.py`, schematic |
| 2 | The odd mux takes each odd tap inverted from the tap half a period away: ODD0 selects NH5 on the OUTN side and PH5 on the OUTP side in place of PH1 and NH1, and likewise ODD1 tap 7, ODD2 tap 1 and ODD3 tap 3. Every tap line still drives one 8-fin gate in the odd mux, so the input capacitance is unchanged | tt 2.4 GHz (band 2, VCTRL 0.5374 V): inl_ps 9.12 against 4.87 with the cell unchanged, the pure-tap codes of the odd mux 6.7 to 9.1 ps later than codes 0 and 32 in place of 2.4 to 4.9 ps. Not kept | interp bench outside signoff with the changed cell in SIGNOFF_NETLIST, the lock point fixed, CKOUT loaded by the clock-pin gates as in the baseline, trap at 4 ps, started from the operating point with `uic`, schematic |
| 3 | A one-fin pmos_slvt from each mux's common tail (TE and TO) to OUTP and another to OUTN, gates at VSS, so that the tail current has a path to both summing nodes while both devices of the selected pair are off. The tap lines see no change | tt 2.4 GHz (band 2, VCTRL 0.5374 V): inl_ps 5.28 against 4.87, best-fit INL 3.72 against 3.51 ps. The pure-tap codes of the odd mux came 1 ps closer (1.9 to 3.8 ps late), but the steps of a sector now fall from 3.7 to 4.1 ps at its start to 2.9 ps near its end, and the worst code is 86, inside sector 5. Not kept | as attempt 2 |

The larger capacitors were not kept in pt_interp. At ss_cold (3.6 kΩ and 72 fF) the summing time constant would reach about 260 ps, well past the 156 ps half period at 3.2 GHz, so the load must be switched with the band (for example on B1, bands 2 and 3), which adds ports to pt_interp and to every instance of it. Attempt 1 also shows that the bow alone cannot close the row: with it reduced, the mux offset described in that failure note still leaves 4.47 ps.

Attempt 2 tested whether the odd taps are skewed the other way on their opposite edge. The result implies that they are not: on the edge where PH falls and NH rises, the falling rail of an odd tap leads by even more, so the odd mux lost more of the boost that the even mux gets when the rail on its OUTN side switches first. A mux input that ignores the order of the two single-ended edges is therefore needed, or aligned rails at the tap buffer. Attempt 3 shows that a common-mode path for the tail current does shrink the offset, by about 1 ps with one fin to each side, but it also takes part of the differential current from the summing nodes, which deepens the bow, so it needs the band-switched summing load with it. The next attempts are, in order: a cross-coupled pair on the tap lines in pt_tapbuf to remove the alternating skew, a smaller common-source node under each mux pair so that less charge is stored while both devices are off, then the band-switched summing load, each judged at all six points.
