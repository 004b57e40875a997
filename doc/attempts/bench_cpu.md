# Bench CPU

The ripple, interpolator and monitor benches start every point at the line's lock point, and the ripple bench also at the lowest lock that the search allows. Both come from the lock search in `python/parade_tap/lockpoint.py`, which costs 6 to 12 line runs of about 10 s at each corner and input frequency. The search result is now kept in a lock table, `model/lock_points.toml`, and a bench only confirms the table point with two or three runs.

## Lock table

The table holds one point for each corner (tt, ss_cold, ff_hot) and input frequency (2.4 and 3.2 GHz). Each point contains the band, VCTRL, VREG and delay of the lock point, the band rejected just below it with its delay at the search threshold, and the lowest lock with its clock and the flag that bounds it. Each point also records the corner conditions (process, VDD, temperature, rspread, cspread, wire) and a fingerprint. The fingerprint is a hash of the cells that the line decks read (pt_inbuf, pt_stage, pt_tapbuf, pt_reg, pt_bias, pt_restore, pt_sampler, pt_interp, pt_ladder, without comments), of pt_line and pt_core, of the search flags and input range, and of the search settings.

You regenerate the table with

    python3 tools/lock_table.py

It runs `signoff sim tools/lock_table.toml lock_table --corner tt,ss_cold,ff_hot --at fin_ghz=2.4,3.2 -j 1`, so that the full search sees the same header and netlist as the benches. The six points take about 10 minutes of CPU in all. Regenerate the table after any change to the cells or settings above, because until then every bench falls back to the full search.

The table in the repository came from `python3 tools/lock_table.py --out /tmp/pt/lockfast/table3`, which reproduced the table of the first generation (`--out /tmp/pt/lockfast/table2`) exactly.

A bench uses a table point only when its corner name, input frequency, conditions and fingerprint all match, and then confirms it as follows.

| Result | Runs | Accepted when |
|---|---|---|
| Lock point | the table band at the table VCTRL and the input clock | the delay is within 1 ps of the period and within 0.5 ps of the table delay |
| Lock point, band above 0 | the band below at its search threshold | the delay is shorter than the period, so the search still rejects that band |
| Lowest lock | the table band at the table VCTRL and clock | the delay is within 0.5 ps and VREG within 2 mV of the table |

The ladder thresholds are read in every case (an operating point of a few milliseconds), and VREFSR and VREFLO must lie within 0.5 mV of the table. When a point is missing or any check fails, the full search runs and starts the lock band at the table VCTRL. This covers a patched copy of a cell, a run with wire = 2 and a corner at another VDD. Each bench log states the path taken in a note (`note: lock point from the table`, or `note: lock point by full search (...)` with the reason). A table that cannot be read, has a missing or mistyped key, or lists a point twice stops the bench with an error before any run.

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
