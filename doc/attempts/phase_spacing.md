# phase_spacing

The specification allows a spacing error of at most 4 ps, the worst of all eight spacings (P7 to the next P0 included) over the fixed-seed mismatch run, at every corner and at 2.4 and 3.2 GHz. The spacing bench (benches/spacing.py) draws delvtrand with a sigma of 20 mV / sqrt(nfin) on every device of the regulator, the line, the tap buffers, the restorers, the PFD and the pump, for the numpy seeds 1 to 20. Each seed is taken in the band that the search accepts for it and at the VCTRL where its pump charge per period is zero, so its own restorer, PFD and pump offsets set the static phase error that lands on the wrap spacing. Spacings are read on the tap lines PH and NH with the restorers, samplers and lane interpolator as loads. Every figure on this page comes from the schematic.

## How the bench finds a seed's lock

You can run the bench outside signoff at one corner:

    python3 benches/spacing.py --corner ss_cold --fin-ghz 2.4 --dir /tmp/spacing_ss

A cold run of the unseeded line at the search threshold VREFSR, with the band stepped from 0 to 3, gives the band that the search starts from. A second cold run, at a guess of that band's lock point, gives the nominal figures and the state of every node. It is moved toward the lock and run again, at most three times in all, until the pump charge stands for less than 12 ps of skew. A band whose line passes no edge at VREFSR starts from VH instead. Each seed then runs twice from that state (warm runs). The second run is placed where the first predicts zero pump charge, and the lock is interpolated between the two. The pump charge of a run is the charge into VCTRL over one period that ends 0.3 period after the FB edge, because the pump's charge sharing has settled by then. A warm run therefore ends 0.3 period and 30 ps after the point where its FB edge is expected from the nominal run, the first run of the seed and the planned move. If FB comes later than that, the run is repeated at the full length of 1.3 periods and 100 ps after the first measured P0 edge. The pump and bias nodes are left to the operating point of the seeded circuit, and VREG is moved by the follower's own offset. A seed whose lock falls below VREFSR is run again one band up, as the search would do.

`--groups` seeds only some device groups (stage, keeper, band_switch, tap_buffer, restorer, pump, pfd, regulator), and `--seeds N` runs the first N seeds.

## Run time

The CPU of a point goes mostly into the 40 warm runs (about 75 %), then the band staircase (about 30 s) and one or two cold nominal runs (about 17 s each). ngspice takes close to the 2 ps step cap over the whole run, so the CPU grows with the simulated time. The warm runs were cut from 1.9 periods and 100 ps to the charge window and 30 ps, and every transient uses the KLU solver.

| Corner, 3.2 GHz | error_ps before | CPU before | error_ps after | CPU after |
|---|---|---|---|---|
| tt | 29.74 | 288 s | 29.67 | 280 s |
| ss_cold | 41.07 | 314 s | 41.21 | 228 s |
| ff_hot | not run | | 21.13 | 224 s |

Every figure in the table comes from the schematic and from the command

    signoff sim signoff/parade_tap.toml spacing --corner CORNER --at fin_ghz=3.2 -j 1

with the bench before and after the change. The CPU reads depend on the load of the machine. An earlier run at tt of the same bench, with 60 ps instead of 30 ps of room for the FB edge, took 230 s, and its band staircase took 32 s against 44 s in the run of the table. At ss_cold and 2.4 GHz the bench after the change gave 39.88 ps in 337 s (`--at fin_ghz=2.4`). That point was not run on the bench just before the change, so the 28.52 ps of attempt 2 below, which ran on an earlier version of the bench, is no reference for it. The other 2.4 GHz points were not rerun.

A 4 ps step cap was tried on the first run of seed 10 at tt and 3.2 GHz. It moved the restored D - T by 0.35 ps and the pump charge by 0.066 fC, about 1 ps of lock skew, so the cap stays at 2 ps. On the same run, ending the charge window 0.3 period after the FB edge instead of half a period changed the charge by 0.006 fC (0.0004 fC on the second run), and KLU gave the same waveform as the default solver to within 1e-7 ps.

## Ranking by device group

Each group was seeded alone with the first 8 seeds, at the first-cut sizes:

    python3 tools/spacing_rank.py --corner tt --fin-ghz 2.4 --dir /tmp/rank_tt --seeds 8
    python3 tools/spacing_rank.py --corner ss_cold --fin-ghz 2.4 --dir /tmp/rank_ss --seeds 8

Note that these runs took the pump charge over a quarter period around the FB edge. The bench now takes a whole period, because charge sharing in the pump continues after the pulses, so the pump rows below read somewhat low. The spacing sigma is pooled over the eight spacings of every seed and contains the systematic spread of the unseeded line, which was 1.10 ps at tt (band 2).

| Group | tt sigma (ps) | tt share of added variance (%) | tt worst (ps) | ss_cold sigma (ps) | ss_cold worst (ps) | Restored D - T sigma, tt / ss_cold (ps) |
|---|---|---|---|---|---|---|
| Stage main inverters | 3.00 | 33 | 6.79 | 4.23 | 10.23 | 0.13 / 0.51 |
| Keepers | 1.30 | 2 | 2.94 | 1.58 | 3.33 | 0.07 / 0.08 |
| Band switches | 1.10 | 0 | 2.43 | 1.37 | 2.75 | 0.00 / 0.00 |
| Tap buffers | 2.53 | 22 | 5.39 | 3.92 | 8.63 | 0.01 / 0.02 |
| Restorers | 1.84 | 9 | 10.10 | 1.95 | 9.18 | 0.12 / 0.33 |
| Pump | 3.07 | 34 | 14.19 | 3.34 | 14.06 | 8.98 / 9.56 |
| PFD | 1.07 | 0 | 3.22 | 1.36 | 3.84 | 0.63 / 0.73 |
| Regulator | 1.08 | 0 | 2.42 | 1.38 | 3.59 | 0.05 / 0.64 |
| All together | 4.95 | | 13.13 | 6.74 | 15.75 | 8.65 / 9.58 |

The stage main inverters and the tap buffers spread every spacing, and area buys the most there. The tap buffers drive a fixed load (the 1 fF tap line and the interpolator), so their delay falls with their fins and their timing mismatch falls roughly as fins^-1.5. The restorers and the pump act on the wrap spacing alone. A restorer offset moves REF against FB, and a pump offset moves the lock skew at which the up and down charge balance. The line then carries the error on its 360° tap, and P7 to the next P0 takes 7/8 of it. The pump gives a restored D - T sigma of about 9 ps, against the 1 ps that the architecture budgets for the whole static phase error, and no sizing of the line can take that back.

## Attempts

Current is the mean VDD current of the whole bench deck (regulator, line, restorers, samplers, lane interpolator, PFD, pump, bias and input buffer) at the unseeded lock point.

| Attempt | What changed | error_ps | Line alone (no pump offsets) | Current | Run |
|---|---|---|---|---|---|
| First cut | 6-fin stage, 3-fin tap buffer, 4-fin restorer input, 40 µA restorer tail, 96-fin follower | 13.13 (tt, 2.4 GHz) and 15.75 (ss_cold, 2.4 GHz), worst of 8 seeds with the quarter-period charge | | 851 µA (tt, 2.4 GHz, band 2) | ranking commands above, row "all" |
| 1 | Stage fins, keepers, band switches and band capacitors doubled (12, 4, 4 and 8 fins, units of 3.5 fF), fixed load 3.3 fF so that band 0 at VH and band 3 at VREG_LO keep their delay. Tap buffers 6 fins. Restorer input pair 8 fins and mirror 4 fins. Follower 192 fins, bleeder 16 µA and C_VREG 1 pF, scaled with the line current | 30.73 (tt, 2.4 GHz, seed 10, P7 to P0) | 12.61 (ss_cold, 2.4 GHz, sigma 3.82 ps) | 1088 µA (tt, 2.4 GHz) | `signoff sim signoff/parade_tap.toml spacing --corner tt --at fin_ghz=2.4`, and `python3 benches/spacing.py --corner ss_cold --fin-ghz 2.4 --dir DIR --groups stage,keeper,band_switch,tap_buffer,restorer,pfd,regulator` |
| 2 | Restorer tail 1 fin (about 20 µA), to return the power that attempt 1 spent | 29.74 (tt, 3.2 GHz, band 1) and 28.52 (ss_cold, 2.4 GHz, band 0), both seed 10, P7 to P0 | not run | 960 µA (tt, 3.2 GHz), 628 µA (ss_cold, 2.4 GHz) against 751 µA in attempt 1 | `signoff sim signoff/parade_tap.toml spacing --corner tt --at fin_ghz=3.2` and `--corner ss_cold --at fin_ghz=2.4` |

On the sizes of attempt 2 the bench also gave 41.07 ps at ss_cold and 3.2 GHz (band 0, seed 10, whose restored D - T at lock is +50 ps), from `signoff sim signoff/parade_tap.toml spacing --corner ss_cold --at fin_ghz=3.2`, after the bench learned to start a band that stops at VREFSR from VH. At ff_hot and 2.4 GHz it gave 17.96 ps (band 3) from `signoff sim signoff/parade_tap.toml spacing --corner ff_hot --at fin_ghz=2.4`, after the guess of the lock point was allowed 0.25 V under VREFSR. The other points of the table ran on the bench before these two changes. At ff_hot and 3.2 GHz the bench with the shorter warm runs gave 21.13 ps (band 3, seed 10, P7 to P0), from the command in the run time section.

The worst spacing of attempt 1 at tt comes from the pump. Its seeds lock with a restored D - T from -17.9 to +31.8 ps (sigma 14.2 ps), and the wrap spacing of seed 10 takes -30.7 ps of it. With the pump offsets left out, the line, tap buffers, restorers and PFD still reach 12.6 ps at ss_cold, where seed 10 has its worst spacing at P2 to P3.

## Range and restorer checks

After each sizing step the stage delay at both ends of the range and the restorer delay were checked with short cold runs of the unseeded line:

    python3 tools/spacing_rank.py --check --corner ss_cold --fin-ghz 2.4 --dir DIR
    python3 tools/spacing_rank.py --check --corner ff_hot --fin-ghz 2.4 --dir DIR

| Sizes | Band 0 at VH, ss_cold (at most 35 ps) | Band 3 at VREG_LO, ff_hot (at least 57 ps) | P0 to sampler clock, ss_cold / ff_hot |
|---|---|---|---|
| Attempt 1 with 3.0 fF fixed load and 3.2 fF units | 26.48 ps | 54.79 ps, missed | 26.2 / 19.9 ps |
| Attempt 1 as recorded | 28.10 ps | 58.43 ps | 26.2 / 20.3 ps |
| Attempt 2 | 27.89 ps | 58.17 ps | 32.3 / 25.6 ps |

The P0 to sampler clock delay is the restorer and clock buffer part of t_r, taken at VREFSR in band 0 (ss_cold) and band 2 (ff_hot). The sampler decision adds to it, and t_r must stay between 15 ps and T/4 - 15 ps (63 ps at 3.2 GHz). The tuning bench itself was not rerun on these sizes.

## Why the row stays open

The static phase error of the pump alone exceeds the limit on the wrap spacing, and the pump is outside the line. With the pump offsets left out, the line part at ss_cold is a sigma of 3.8 ps at twice the first-cut area, so a worst of 4 ps over 160 spacings would need a sigma near 1.25 ps, about nine times the present area again. The line current grows with that area, and nine times the 0.4 mA of the present line at 3.2 GHz is beyond the 3 mW power budget. Phase averaging between adjacent taps (in pt_line) was not tried.
