# phase_spacing

The specification allows a spacing error of at most 4 ps, the worst of all eight spacings (P7 to the next P0 included) over the fixed-seed mismatch run, at every corner and at 2.4 and 3.2 GHz. The spacing bench (benches/spacing.py) draws delvtrand with a sigma of 20 mV / sqrt(nfin) on every device of the regulator, the line, the tap buffers, the restorers, the PFD and the pump, for the numpy seeds 1 to 20. Each seed is taken in the band that the search accepts for it and at the VCTRL where its pump charge per period is zero, so its own restorer, PFD and pump offsets set the static phase error that lands on the wrap spacing. Spacings are read on the tap lines PH and NH with every load that pt_dll puts on the seeded blocks (Full loads of pt_dll). Every figure on this page comes from the schematic.

## How the bench finds a seed's lock

You can run the bench outside signoff at one corner:

    python3 benches/spacing.py --corner ss_cold --fin-ghz 2.4 --dir /tmp/spacing_ss

Cold runs of the unseeded line at the search threshold VREFSR, one band at a time from band 0, each continuing from every node of the band before, give the band that the search starts from; higher bands run only when a seed needs them. A second cold run, at a guess of that band's lock point, gives the nominal figures and the state of every node. It is moved toward the lock and run again, at most three times in all, until the pump charge stands for less than 12 ps of skew. A band whose line passes no edge at VREFSR starts from VH instead. Each seed then runs twice from that state (warm runs). The second run is placed where the first predicts zero pump charge, and the lock is interpolated between the two. The pump charge of a run is the charge into VCTRL over one period that ends 0.3 period after the FB edge, because the pump's charge sharing has settled by then. A warm run therefore ends 0.3 period and 30 ps after the point where its FB edge is expected from the nominal run, and a second run 0.3 period and 5 ps after the edge that the first run and the planned move give, with 0.6 to 2 times the move as room. If FB comes later than that, the run is repeated at the full length of 1.3 periods and 100 ps after the first measured P0 edge. The pump and bias nodes are left to the operating point of the seeded circuit, and VREG is moved by the follower's own offset. A seed whose lock falls below VREFSR is run again one band up, as the search would do.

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

On the pump of attempt 3 the bench took 233.5 s at tt and 3.2 GHz and 248.1 s at ss_cold and 3.2 GHz (Attempt 3 below). These runs lacked the dividers, the clock-loss detector, the monitor sampler and the rail samplers that pt_dll hangs on CK, REF, FB, VREG and VCTRL, which the bench has carried since (Full loads of pt_dll).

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
| 3 | Pump replica a full copy of the main source and sink (56 µA), idle buffer on a 32 µA tail with 16-fin devices, see Attempt 3 below | 7.56 (tt, 3.2 GHz, band 1, seed 10, P2 to P3) and 11.04 (ss_cold, 3.2 GHz, band 0, seed 9, P7 to P0) | not run | 1031 µA (tt, 3.2 GHz) against 960 µA in attempt 2 | `signoff sim benches/outside_ci.toml spacing --corner tt --at fin_ghz=3.2 -j 1` and `--corner ss_cold` |

On the sizes of attempt 2 the bench also gave 41.07 ps at ss_cold and 3.2 GHz (band 0, seed 10, whose restored D - T at lock is +50 ps), from `signoff sim signoff/parade_tap.toml spacing --corner ss_cold --at fin_ghz=3.2`, after the bench learned to start a band that stops at VREFSR from VH. At ff_hot and 2.4 GHz it gave 17.96 ps (band 3) from `signoff sim signoff/parade_tap.toml spacing --corner ff_hot --at fin_ghz=2.4`, after the guess of the lock point was allowed 0.25 V under VREFSR. The other points of the table ran on the bench before these two changes. At ff_hot and 3.2 GHz the bench with the shorter warm runs gave 21.13 ps (band 3, seed 10, P7 to P0), from the command in the run time section.

The worst spacing of attempt 1 at tt comes from the pump. Its seeds lock with a restored D - T from -17.9 to +31.8 ps (sigma 14.2 ps), and the wrap spacing of seed 10 takes -30.7 ps of it. With the pump offsets left out, the line, tap buffers, restorers and PFD still reach 12.6 ps at ss_cold, where seed 10 has its worst spacing at P2 to P3.

## Attempt 3: pump matching

### Device runs

The pump's share was split by device with `--pump` of the ranking tool. It drives pt_pfd with REF and FB in phase (after one arming pulse of FB), holds VCTRL at 0.54 V and ICP at code 3 (band 1 at tt and 3.2 GHz), starts the pump idle, and takes the charge into VCTRL over the period around the eighth REF edge. A run with FB 4 ps late gives the pump gain, and each pump device's one-sigma offset alone gives its skew for zero charge. The linear sum of these skews over the bench's offsets of seeds 1 to 20 followed the seeds' locks in the pump-alone bench run with a correlation of 0.99 before the change and 0.997 after it, so the device runs rank the pump as the bench sees it.

    python3 tools/spacing_rank.py --pump --corner tt --fin-ghz 3.2 --dir DIR --icp 3 --vctrl 0.54

| Pump | Static skew sigma, device runs | Largest terms (ps for one sigma) |
|---|---|---|
| Attempt 2 | 10.86 ps | Nrp 7.63, Nrn1 5.92, Nrn2 3.53, Npb 1.88 |
| Replica a full copy of the main source and sink | 5.24 ps | Nrp 2.92, Nrn1 2.27, Npb 1.88, Nrn2 1.39 |
| Same, with every pmos source at half the density (twice the fins) | 5.80 ps | Nrp 2.91, Nrn1 2.76, Npb 1.89 |
| Replica copy, with the INC and DEC reset taken from the flop outputs | 5.21 ps | Nrp 2.91, Nrn1 2.24, Npb 1.86 |
| Replica copy, idle buffer on a 32 µA tail with 16-fin devices (attempt 3) | 3.44 ps | Nrp 1.91, Nrn1 1.50, Npb 1.24, Nrn2 0.91 |

The replica branch carried 8 µA, an eighth of the main current at code 00, and its 16-fin and 4-fin devices gave nine tenths of the variance. At this current the pmos sources are far enough in inversion that their current mismatch does not fall with fins at a fixed current (the half-density row), so the replica had to grow in current, and a full copy (56 µA) halved the error. The idle buffer matters because the main up and down mismatch flows through it at idle. vidle then sits that current over the buffer's gm away from VCTRL, and every switch event shares the difference into VCTRL. Four times the buffer current took a third off every main-device term, and a 64 µA tail (32-fin devices) took only a further sixth (Nrp 1.60 ps), so the buffer stays at 32 µA. The shorter reset cut the INC width from 24.4 to 20.7 ps in block_pfd at tt but left the device sum unchanged, and pt_pfd was left as it was.

### Pump alone in the bench

| Pump | Restored D - T sigma at lock | Spacing sigma | Worst of 20 seeds |
|---|---|---|---|
| Attempt 2 | 13.98 ps | 4.65 ps | 26.33 ps |
| Attempt 3 | 3.08 ps | 1.14 ps | 5.38 ps |

Both rows are at tt and 3.2 GHz (band 1) with only the pump seeded, on the bench without the dividers, samplers and detector of the next section:

    python3 tools/spacing_rank.py --corner tt --fin-ghz 3.2 --dir DIR --seeds 20 --groups pump

### Block checks

The block decks were run on both pumps with `signoff sim signoff/parade_tap.toml BENCH --corner CORNER -j 1` at tt, ss_cold and ff_hot. The currents of block_pump at VCTRL = 0.46 V stay within 0.2 µA at every code and corner (87.4 and 87.0 µA at code 11 and tt), and so do the currents at VL and VH. PRESET holds VCTRL at the same level (0.634, 0.603 and 0.666 V).

| Figure | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| C_loop slope up, down at code 10 (mV/ns) | 73.8, 75.4 / 73.8, 75.2 | 55.2, 55.9 / 55.2, 55.8 | 99.4, 103.2 / 99.4, 102.8 |
| PFD drift of the last group (µV a cycle) | 127.7 / 100.9 | 173.9 / 155.8 | 52.2 / 13.6 |
| INC width (ps) | 24.37 / 24.37 | 27.16 / 27.17 | 22.94 / 22.92 |
| Blind time (ps) | 46.16 / 46.09 | 50.61 / 50.55 | 43.67 / 43.61 |
| Bias settling from the supply ramp (ns) | 29.1 / 27.0 | 42.7 / 39.6 | 18.0 / 16.6 |
| Recovery after PRESET (ns) | 0.36 / 0.36 | 0.17 / -0.01 | 0.49 / 0.49 |
| VCTRL near its level after the band step (ns) | 5.57 / 5.57 | 7.70 / 7.70 | 3.74 / 3.74 |

The pump draws 72 µA more than before at every code (48 µA in the replica, 24 µA in the buffer), about 50 µW at tt.

### Loop after the change

The loop bench ran once at tt and once at ss_cold, both at 3.2 GHz, on the final pump:

    signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=3.2 -j 1

| Figure | tt, CI run | tt, attempt 3 | ss_cold, CI run | ss_cold, attempt 3 |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| phase_error_ps | 1.78 | 0.81 | 0.23 | 1.32 |
| spacing_error_ps | 1.65 | 0.96 | 0.64 | 0.97 |
| bandwidth_mhz | 71.7 | 101.3 | 56.9 | 81.4 |

Between the CI run and these runs the rail samplers' filter moved to 1 MΩ and 10 fF (a tenth of its load on C_loop) and the loop bench's fit changed. To separate the pump from those changes, the same loop bench ran at tt and 3.2 GHz on a copy of the tree with the pump of attempt 2. It locked with phase_error_ps 1.32, spacing_error_ps 1.33 and bandwidth_mhz 76.2, against 0.81, 0.96 and 101.3 on the new pump. The model gave 98.2 and 98.1 MHz at the lock point in the two runs, because the pump's currents and C_loop slopes did not move in the block decks. The new pump therefore raised the transistor loop's bandwidth by about 25 MHz at tt, toward the model, and it stays inside 60 to 120 MHz at both corners. Both pumps gave a model_error_pct near 140 % at tt (136.1 and 140.8), and 133.3 at ss_cold on the new pump, where the transistor step response comes about one sample later than the model's, so that miss is not the pump's.

### Spacing bench after the change

| Figure | tt, 3.2 GHz | ss_cold, 3.2 GHz |
|---|---|---|
| error_ps, attempt 2 | 29.67 (seed 10, P7 to P0) | 41.21 (seed 10, P7 to P0) |
| error_ps, attempt 3 | 7.56 (seed 10, P2 to P3) | 11.04 (seed 9, P7 to P0) |
| Worst wrap spacing P7 to P0, attempt 3 | 6.89 (seed 9) | 11.04 (seed 9) |
| Spacing sigma over 160 spacings | 2.33 ps | 2.90 ps |
| Restored D - T at lock | -6.03 to +5.71 ps, sigma 2.98 ps | -8.45 to +11.34 ps, sigma 4.04 ps |
| Analog supply current at the nominal lock | 1031 µA (960 µA in attempt 2) | 789 µA |
| CPU | 233.5 s | 248.1 s |

Both points come from the schematic and from

    signoff sim benches/outside_ci.toml spacing --corner CORNER --at fin_ghz=3.2 -j 1

on the bench of the run time section, with every group seeded. The 2.4 GHz points and ff_hot were not rerun. At tt the worst spacing now lies inside the line, where the line's own mismatch sets it. At ss_cold the wrap spacing is still the worst, because the pump's static error there is a third larger than at tt.

### Attempt 3 as kept

The stronger idle buffer raised the transistor loop's bandwidth at 2.4 GHz past the 120 MHz of loop_bandwidth_high: 124.2 MHz at tt, 154.0 MHz at ss_cold and 132.2 MHz at ff_hot, with ff_hot at 3.2 GHz on 79.6 MHz (`signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=2.4 --out /tmp/pt/s8/loop/CORNER_2.4 -j 1`, schematic). With its 8 µA tail it keeps charge from the switch events on Cidle, and that lowers the loop gain below the model's; at 32 µA the gain comes back, and band 0 at ss_cold then spans 81 to 154 MHz across the input range, more than the window's factor of two. The buffer therefore went back to its 8 µA tail, and the pump keeps only the full-size replica.

| Figure | tt, 3.2 GHz | ss_cold, 3.2 GHz |
|---|---|---|
| error_ps, replica only | 7.83 (seed 9, P7 to P0) | 13.00 (seed 15, P7 to P0) |
| Spacing sigma over 160 spacings | 2.58 ps | 3.20 ps |
| Restored D - T at lock | -9.40 to +10.03 ps, sigma 4.71 ps | -10.63 to +18.42 ps, sigma 5.85 ps |
| CPU | 237 s | 260 s |

Both come from `signoff sim benches/outside_ci.toml spacing --corner CORNER --at fin_ghz=3.2 --out /tmp/pt/s8/rep/spacing_CORNER_3.2 -j 1` on commit 7b49401 (schematic). The loop bench at all six points on the same pump gave locked 1 everywhere and bandwidths of 93.7, 76.1, 96.1, 67.2, 101.2 and 62.2 MHz (tt, ss_cold, ff_hot at 2.4 and 3.2 GHz), within 0.3 MHz of the pump of attempt 2 in the runs of doc/attempts/loop_bandwidth_low.md except at ff_hot, where they gave 101.2 against 113.2 MHz at 2.4 GHz and 62.2 against 63.1 MHz at 3.2 GHz (`--out /tmp/pt/s8/rep/loop_CORNER_F`).

## Full loads of pt_dll

The bench now carries every load that pt_dll hangs on the seeded blocks:

| Node | Load |
|---|---|
| CK | Logic clock divider (pt_div8), clock-loss detector (pt_ckdet), monitor sampler clock |
| CKB | Monitor sampler clock |
| CKOUT | Monitor sampler input (pt_sampler_n) |
| REF, FB | First stage of the alive and FB dividers (pt_div8) |
| VREG | Low rail sampler (pt_sampler) |
| VCTRL | High and search rail samplers (pt_sampler_n) through their 1 MΩ and 10 fF filters, read from pt_dll |

The second dividers of the alive and FB chains load only the first ones and are left out. The loads take their own VDD source, so the supply note still covers the line, pump and bias. The cold runs solve their operating point without the loads and then hold every node there, with the loads at rest (Spacing bench finds no operating point with the full loads). Seeds, sigma, device groups and the lock rule are unchanged.

| Point | error_ps before | error_ps with the loads | Worst seed and spacing | CPU with the loads |
|---|---|---|---|---|
| tt, 2.4 GHz | 9.84 | 9.705 | seed 10, P2 to P3 | 373 s |
| tt, 3.2 GHz | 7.83 | 8.215 | seed 9, P7 to P0 | 321 s (286 s alone) |
| ss_cold, 2.4 GHz | 13.59 | 13.51 | seed 10, P2 to P3 | 392 s (359 s alone) |
| ss_cold, 3.2 GHz | 13.00 | 13.20 | seed 15, P7 to P0 | 337 s |
| ff_hot, 2.4 GHz | 11.46 | 12.25 | seed 2, P7 to P0 | 437 s |
| ff_hot, 3.2 GHz | 9.47 | 9.924 | seed 9, P7 to P0 | 338 s |

The figures before come from the CI run of dd1d1da. The figures with the loads come from the schematic and from

    signoff sim signoff/parade_tap.toml spacing --corner CORNER --at fin_ghz=F --out /tmp/pt/spacingloads/six_CORNER_F -j 1

on commit 91733c1, with the six points run side by side. The figures alone come from the same command run by itself, two points at a time, on commit 9064412, whose bench differs only in comments and layout. The loads moved the worst spacing by -0.14 to +0.79 ps. Every point now takes more than the 300 s of CPU budgeted a point, because each of the 40 warm runs costs about a quarter more with the loads (5.2 s against 4.2 s at tt and 3.2 GHz, 6.5 s at ss_cold and 2.4 GHz). The CPU of the side-by-side runs reads higher than that of single runs, by 35 s at tt and 3.2 GHz.

The sign-off run of 9e49ce2 (`.ci/run` on a clean clone) gave the same six figures with the loads: 9.705, 8.215, 13.51, 13.20, 12.25 and 9.924 ps (tt, ss_cold, ff_hot at 2.4 and 3.2 GHz), for 291 to 391 s of CPU a point.

## What the limit would need

The 4 ps limit applies to the worst of 160 spacings (20 seeds, 8 spacings each). The seven spacings inside the line carry the line's own mismatch, and the wrap spacing adds 7/8 of the static phase error. The worst of 160 samples lies near 2.8 sigma and the worst of 20 near 2.2 sigma, so the limit needs a line sigma of at most 1.25 ps (the architecture's budget, 3.5 ps at 2.8 sigma), and then a static sigma σ_s with 2.2 × sqrt(1.25² + (0.875 σ_s)²) ≤ 4 ps, which is σ_s ≤ 1.46 ps.

| Part | Sigma now | Sigma needed | Run |
|---|---|---|---|
| Line, tap buffers, restorers, PFD and regulator, no pump offsets | 3.82 ps (ss_cold, 2.4 GHz, attempt 1 sizes) | 1.25 ps | `python3 benches/spacing.py --corner ss_cold --fin-ghz 2.4 --dir DIR --groups stage,keeper,band_switch,tap_buffer,restorer,pfd,regulator` (attempt 1, not rerun since) |
| Pump, restored D - T at lock | 3.08 ps (tt, 3.2 GHz, attempt 3) | 1.46 ps | `python3 tools/spacing_rank.py --corner tt --fin-ghz 3.2 --dir DIR --seeds 20 --groups pump` |

The line's mismatch falls as one over the square root of its area at a fixed delay, and its current grows with that area, because the stages are mostly loaded by each other. Going from 3.82 to 1.25 ps takes (3.82 / 1.25)² = 9.3 times the area of attempt 1: stage devices near 110 fins and tap buffers near 56 fins, with the follower scaled along. The line and regulator draw about 0.4 mA at 3.2 GHz on the attempt 1 sizes, so they would draw about 3.7 mA, 2.6 mW at tt, against a power row of 3 mW for the whole lane and a plan budget of 0.6 mW for the line and regulator. The rest of the lane already takes more than the 0.4 mW left.

The pump's static error is its current mismatch times a fixed effective pulse time, plus the charge that the switches share into VCTRL. At a fixed current the current mismatch does not fall with fins (the half-density row of attempt 3), so it falls only as one over the square root of the current. Going from 3.08 to 1.46 ps takes (3.08 / 1.46)² = 4.5 times the current at every ICP code, 250 to 390 µA, and C_loop must grow by the same factor (4.5 pF) to hold the bandwidth. Main source, sink and replica then draw about 0.78 mA against 0.18 mA now. That is 0.4 mW more at tt, against 0.15 mW that the plan budgets for the PFD and pump together.

The two needs together exceed the 3 mW power row. This rests on the line figure of attempt 1 at ss_cold and 2.4 GHz and on the pump figure at tt and 3.2 GHz. Neither was rerun at every corner, and the line figure predates the loads that the bench now carries.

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

Attempt 3 brought the worst spacing at tt and 3.2 GHz from 29.7 to 7.6 ps with the stronger idle buffer and to 7.8 ps with the replica alone, as kept, and at ss_cold and 3.2 GHz from 41.2 to 13.0 ps. The limit still needs about 9 times the line area of attempt 1 and 4.5 times the pump current, which together exceed the 3 mW power row (What the limit would need). Phase averaging between adjacent taps (in pt_line) was not tried.
