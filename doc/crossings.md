# Corner crossings

The three judged corners pair process, supply, temperature and the passive spreads in one way each: tt, ss_cold (ss, 0.665 V, -40 °C, rspread = cspread = 1.2) and ff_hot (ff, 0.735 V, 125 °C, rspread = cspread = 0.8). The specification's ranges also allow the other pairings. Before the corners count as closed, each block's shortest bench is run once at these crossings, outside CI. This page describes the cases, the benches chosen for them and the results of the last run.

## Cases

Each case is a judged corner with some of its conditions changed through `signoff sim --corner CORNER --at NAME=VALUE`. The nearest judged corner is the one named in the second column, and its figures in CI serve as the comparison.

| Case | Corner given | Changed | Process | VDD (V) | Temp (°C) | rspread | cspread |
|---|---|---|---|---|---|---|---|
| ss_hot | ss_cold | temp | ss | 0.665 | 125 | 1.2 | 1.2 |
| ff_cold | ff_hot | temp | ff | 0.735 | -40 | 0.8 | 0.8 |
| ff_hot_low_supply | ff_hot | vdd | ff | 0.665 | 125 | 0.8 | 0.8 |
| ss_cold_fast_passives | ss_cold | rspread, cspread | ss | 0.665 | -40 | 0.8 | 0.8 |
| ff_hot_slow_passives | ff_hot | rspread, cspread | ff | 0.735 | 125 | 1.2 | 1.2 |

The two passive cases cross the resistor and capacitor spreads against the process. Mixed passive cases (rspread and cspread on opposite sides) are not run. The pump current is V_GS/R_ref and the loop capacitor scales with cspread, so the loop gain goes as 1/(R C). A mixed pair gives R C = 0.96, while the same-side pairs give 0.64 and 1.44. At either process the mixed case therefore lies between the judged corner and its passive crossing, both of which are run. The line's own capacitors follow cspread alone, and a mixed case shares its cspread with one of those two runs, so its line sits where that run's line does.

## Benches

Every cell of the sign-off configuration is mapped to the bench of least CPU that exercises it in its own function. The loop bench runs at 2.4 and 3.2 GHz at every crossing on top of these, because it holds every block in the closed loop.

| Block | Bench | What the bench exercises |
|---|---|---|
| pt_inbuf | block_interp_delay | CKIN through the buffer into the line and the interpolator on code 0 |
| pt_stage, pt_tapbuf, pt_reg | tuning | the line's delay against VCTRL in every band on the live follower |
| pt_bias | block_startup | start-up from the supply ramp and the unit currents |
| pt_cp | block_pump, block_cloop | I_up, I_dn and the idle current, C_loop from the VCTRL slope, and the preset |
| pt_pfd | block_pfd | INC and DEC widths and the drift with REF and FB in phase |
| pt_ladder | block_ladder | the three thresholds and the ladder current |
| pt_restore, pt_sampler | model | its fit runs every block deck, among them the line deck, whose P0 restorer clocks the harmonic sampler on P2 and times its decision |
| pt_interp, pt_sampler_n | monitor | 16 interpolator codes around the crossing and the monitor sampler's decisions |
| pt_div8 | divider | the divider behind pt_inbuf at the input rate |
| pt_ckdet | none | CKLOSS is timed only by `benches/blocks/ckdet.py`, which signoff does not run, and every sign-off bench that holds pt_ckdet keeps its clock running |

The monitor bench runs at 3.2 GHz only, where the judged corners have the least margin. The divider runs at both rates, the tuning and model benches once a case, and the block decks once a case. The block decks have no [[spec]] rows, so their figures are printed beside the same deck's figures at the nearest judged corner, which the study runs as well (a few seconds each).

The block decks are not run at the two passive cases. signoff sim refuses `--at rspread` and `--at cspread` for a deck whose own lines never name the parameter, although its cells use both. The model bench's fit runs the same decks at those cases, and its rows carry them.

### Crossed loop rows

signoff sim replaces each row's corners with `--corner` and merges `--at` over the row's own conditions, and rows of one bench share a run when their conditions are the same. The crossed loop rows (lock_crossed_fast, lock_crossed_slow, loop_bandwidth_crossed_fast and loop_bandwidth_crossed_slow) set fin_ghz, rspread and cspread themselves. Given `--corner ss_cold --at temp=125` alone, they would add two loop points at ss and 125 °C with their own spreads, and at ff_hot one of them would repeat the case's own point under another name. The driver therefore gives every loop run the case's rspread, cspread and input rate. Every loop row of a run then lands on one point, and the crossed rows are copies of lock_all and the bandwidth rows there.

Two loop points of the passive cases are the crossed rows' own points, which every sign-off run judges (ss_cold_fast_passives at 2.4 GHz and ff_hot_slow_passives at 3.2 GHz). The study does not run them again, and their CI figures are quoted under Results.

## Running the study

You run the whole study with `make crossings`, or directly:

    python3 tools/crossings.py build/crossings -j 3 --reference build/signoff/parade_tap/spec/values.csv

The cases and benches are listed in `tools/crossings.toml`. Each run is one `signoff sim` on one core, in the folder CASE/BENCH (CASE/BENCH_FIN for a bench with an input rate), with its output in the `.log` file beside it and its CPU in the `.cpu` file. `-j` sets how many runs go at once. `--case` and `--bench` run only some of them again, and `--table-only` writes the table from the runs already in the folder. The reference is the values.csv of a sign-off run, from which the figures at the judged corners are taken.

The driver writes the tables below between the marker comments. A row's limit comes from the [[spec]] rows of `signoff/parade_tap.limits.toml` and `signoff/parade_tap.toml`. Rows that judge one figure at one point are shown on one line with their limits combined. The margin is the distance to the nearer limit as a share of that limit, positive when met. A row without a figure is shown as not measured, never as met. Every status is checked against signoff's own verdict of the same row, and the table is not written if any disagrees, if a run is missing or if signoff did not finish. The driver exits with 1 when a row is missed or not measured, as signoff sim does, and after writing the table.

## Results

<!-- crossings table begin -->
<!-- written by tools/crossings.py from the runs named below -->
Runs in `/tmp/pt/crossings/study2` by `python3 tools/crossings.py`, on the schematic, at commit 036394e (1 runs), 084d47a (46 runs), 0df900f (5 runs), 29f21a3 (3 runs), 33458bf (2 runs), 450d64e (1 runs), 4cec466 (1 runs), 792cdc4 (3 runs), 9d45a24 (2 runs), f72c143 (1 runs), f72c143+ (4 runs), judged corners from /tmp/ci6/main/build/signoff/parade_tap/spec/values.csv.

| Case | Process | VDD (V) | Temp (°C) | rspread | cspread | CPU (s) |
|---|---|---|---|---|---|---|
| ss_hot | ss | 0.665 | 125 | 1.2 | 1.2 | 1285 |
| ff_cold | ff | 0.735 | -40 | 0.8 | 0.8 | 1854 |
| ff_hot_low_supply | ff | 0.665 | 125 | 0.8 | 0.8 | 1254 |
| ss_cold_fast_passives | ss | 0.665 | -40 | 0.8 | 0.8 | 816 |
| ff_hot_slow_passives | ff | 0.735 | 125 | 1.2 | 1.2 | 1047 |
| tt | tt | 0.7 | 25 | 1 | 1 | 28 |
| ss_cold | ss | 0.665 | -40 | 1.2 | 1.2 | 27 |
| ff_hot | ff | 0.735 | 125 | 0.8 | 0.8 | 24 |

The study took 6336 s of CPU (1.76 core-hours).

| Case | Bench | Point | Rows | Limit | Figure | Unit | Margin | At the judged corner | Status |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | loop | 2.4 GHz | lock_typical, lock_all, lock_crossed_fast, lock_crossed_slow | at least 1 | 0 |  | -100.0% | 1 | missed |
| ss_hot | loop | 2.4 GHz | static_phase_error | at most 5 | 0.1883 | ps | +96.2% | 0.7067 | met |
| ss_hot | loop | 2.4 GHz | phase_spacing_locked | at most 4 | 0.5939 | ps | +85.2% | 0.8913 | met |
| ss_hot | loop | 2.4 GHz | loop_bandwidth_low, loop_bandwidth_high, loop_bandwidth_crossed_fast, loop_bandwidth_crossed_slow | 60 to 120 | 24.02 | MHz | -60.0% | 96.14 | missed |
| ss_hot | loop | 2.4 GHz | model_agreement | at most 20 | 125.2 | % | -526.0% | 128.2 | missed |
| ss_hot | loop | 3.2 GHz | lock_typical, lock_all, lock_crossed_fast, lock_crossed_slow | at least 1 | 0 |  | -100.0% | 1 | missed |
| ss_hot | loop | 3.2 GHz | static_phase_error | at most 5 | 1.666 | ps | +66.7% | 0.7384 | met |
| ss_hot | loop | 3.2 GHz | phase_spacing_locked | at most 4 | 1.374 | ps | +65.6% | 0.6188 | met |
| ss_hot | loop | 3.2 GHz | loop_bandwidth_low, loop_bandwidth_high, loop_bandwidth_crossed_fast, loop_bandwidth_crossed_slow | 60 to 120 | 26.27 | MHz | -56.2% | 67.18 | missed |
| ss_hot | loop | 3.2 GHz | model_agreement | at most 20 | 68.77 | % | -243.8% | 128 | missed |
| ff_cold | loop | 2.4 GHz | lock_typical, lock_all, lock_crossed_fast, lock_crossed_slow | at least 1 | 1 |  | +0.0% | 1 | met |
| ff_cold | loop | 2.4 GHz | static_phase_error | at most 5 | 0.3175 | ps | +93.7% | 1.518 | met |
| ff_cold | loop | 2.4 GHz | phase_spacing_locked | at most 4 | 0.9665 | ps | +75.8% | 1.815 | met |
| ff_cold | loop | 2.4 GHz | loop_bandwidth_low, loop_bandwidth_high, loop_bandwidth_crossed_fast, loop_bandwidth_crossed_slow | 60 to 120 |  | MHz |  | 100.7 | not measured |
| ff_cold | loop | 2.4 GHz | model_agreement | at most 20 | 119.2 | % | -496.0% | 135.9 | missed |
| ff_cold | loop | 3.2 GHz | lock_typical, lock_all, lock_crossed_fast, lock_crossed_slow | at least 1 | 1 |  | +0.0% | 1 | met |
| ff_cold | loop | 3.2 GHz | static_phase_error | at most 5 | 1.217 | ps | +75.7% | 0.6432 | met |
| ff_cold | loop | 3.2 GHz | phase_spacing_locked | at most 4 | 1.216 | ps | +69.6% | 0.7957 | met |
| ff_cold | loop | 3.2 GHz | loop_bandwidth_low, loop_bandwidth_high, loop_bandwidth_crossed_fast, loop_bandwidth_crossed_slow | 60 to 120 | 329.5 | MHz | -174.6% | 62.11 | missed |
| ff_cold | loop | 3.2 GHz | model_agreement | at most 20 | 116.5 | % | -482.5% | 147.6 | missed |
| ff_hot_low_supply | loop | 2.4 GHz | lock_typical, lock_all, lock_crossed_fast, lock_crossed_slow | at least 1 | 1 |  | +0.0% | 1 | met |
| ff_hot_low_supply | loop | 2.4 GHz | static_phase_error | at most 5 | 1.604 | ps | +67.9% | 1.518 | met |
| ff_hot_low_supply | loop | 2.4 GHz | phase_spacing_locked | at most 4 | 2.009 | ps | +49.8% | 1.815 | met |
| ff_hot_low_supply | loop | 2.4 GHz | loop_bandwidth_low, loop_bandwidth_high, loop_bandwidth_crossed_fast, loop_bandwidth_crossed_slow | 60 to 120 | 95.06 | MHz | +20.8% | 100.7 | met |
| ff_hot_low_supply | loop | 2.4 GHz | model_agreement | at most 20 | 129.4 | % | -547.0% | 135.9 | missed |
| ff_hot_low_supply | loop | 3.2 GHz | lock_typical, lock_all, lock_crossed_fast, lock_crossed_slow | at least 1 | 1 |  | +0.0% | 1 | met |
| ff_hot_low_supply | loop | 3.2 GHz | static_phase_error | at most 5 | 0.3292 | ps | +93.4% | 0.6432 | met |
| ff_hot_low_supply | loop | 3.2 GHz | phase_spacing_locked | at most 4 | 0.7031 | ps | +82.4% | 0.7957 | met |
| ff_hot_low_supply | loop | 3.2 GHz | loop_bandwidth_low, loop_bandwidth_high, loop_bandwidth_crossed_fast, loop_bandwidth_crossed_slow | 60 to 120 | 59.84 | MHz | -0.3% | 62.11 | missed |
| ff_hot_low_supply | loop | 3.2 GHz | model_agreement | at most 20 | 138.3 | % | -591.5% | 147.6 | missed |
| ss_cold_fast_passives | loop | 3.2 GHz | lock_typical, lock_all, lock_crossed_fast, lock_crossed_slow | at least 1 | 1 |  | +0.0% | 1 | met |
| ss_cold_fast_passives | loop | 3.2 GHz | static_phase_error | at most 5 | 1.359 | ps | +72.8% | 0.7384 | met |
| ss_cold_fast_passives | loop | 3.2 GHz | phase_spacing_locked | at most 4 | 1.437 | ps | +64.1% | 0.6188 | met |
| ss_cold_fast_passives | loop | 3.2 GHz | loop_bandwidth_low, loop_bandwidth_high, loop_bandwidth_crossed_fast, loop_bandwidth_crossed_slow | 60 to 120 |  | MHz |  | 67.18 | not measured |
| ss_cold_fast_passives | loop | 3.2 GHz | model_agreement | at most 20 | 102.2 | % | -411.0% | 128 | missed |
| ff_hot_slow_passives | loop | 2.4 GHz | lock_typical, lock_all, lock_crossed_fast, lock_crossed_slow | at least 1 | 1 |  | +0.0% | 1 | met |
| ff_hot_slow_passives | loop | 2.4 GHz | static_phase_error | at most 5 | 1.404 | ps | +71.9% | 1.518 | met |
| ff_hot_slow_passives | loop | 2.4 GHz | phase_spacing_locked | at most 4 | 1.24 | ps | +69.0% | 1.815 | met |
| ff_hot_slow_passives | loop | 2.4 GHz | loop_bandwidth_low, loop_bandwidth_high, loop_bandwidth_crossed_fast, loop_bandwidth_crossed_slow | 60 to 120 | 27.76 | MHz | -53.7% | 100.7 | missed |
| ff_hot_slow_passives | loop | 2.4 GHz | model_agreement | at most 20 | 169.1 | % | -745.5% | 135.9 | missed |
| ss_hot | tuning | corner | range_low | at most 2.4 | 0.9528 | GHz | +60.3% | 0.3722 | met |
| ss_hot | tuning | corner | range_high | at least 3.2 | 5.849 | GHz | +82.8% | 4.471 | met |
| ss_hot | tuning | corner | band_overlap | at least 10 | -1.01 | % | -110.1% | 34.92 | missed |
| ff_cold | tuning | corner | range_low | at most 2.4 | 0.8681 | GHz | +63.8% | 2.129 | met |
| ff_cold | tuning | corner | range_high | at least 3.2 | 12.47 | GHz | +289.7% | 12.92 | met |
| ff_cold | tuning | corner | band_overlap | at least 10 | 27 | % | +170.0% | 6.28 | met |
| ff_hot_low_supply | tuning | corner | range_low | at most 2.4 | 2.13 | GHz | +11.3% | 2.129 | met |
| ff_hot_low_supply | tuning | corner | range_high | at least 3.2 | 11.2 | GHz | +250.0% | 12.92 | met |
| ff_hot_low_supply | tuning | corner | band_overlap | at least 10 | 10.12 | % | +1.2% | 6.28 | met |
| ss_cold_fast_passives | tuning | corner | range_low | at most 2.4 | 0.5087 | GHz | +78.8% | 0.3722 | met |
| ss_cold_fast_passives | tuning | corner | range_high | at least 3.2 | 5.625 | GHz | +75.8% | 4.471 | met |
| ss_cold_fast_passives | tuning | corner | band_overlap | at least 10 | 41.67 | % | +316.7% | 34.92 | met |
| ff_hot_slow_passives | tuning | corner | range_low | at most 2.4 | 1.639 | GHz | +31.7% | 2.129 | met |
| ff_hot_slow_passives | tuning | corner | range_high | at least 3.2 | 10.87 | GHz | +239.7% | 12.92 | met |
| ff_hot_slow_passives | tuning | corner | band_overlap | at least 10 | -3.91 | % | -139.1% | 6.28 | missed |
| ss_hot | monitor | 3.2 GHz | monitor_agreement | at most 2 | 3.797 | codes | -89.9% | 2.153 | missed |
| ss_hot | monitor | 3.2 GHz | monitor_agreement_stretch | at most 1 | 3.797 | codes | -279.7% | 2.153 | missed (stretch) |
| ff_cold | monitor | 3.2 GHz | monitor_agreement | at most 2 | 1.248 | codes | +37.6% | 2.697 | met |
| ff_cold | monitor | 3.2 GHz | monitor_agreement_stretch | at most 1 | 1.248 | codes | -24.8% | 2.697 | missed (stretch) |
| ff_hot_low_supply | monitor | 3.2 GHz | monitor_agreement | at most 2 | 3.218 | codes | -60.9% | 2.697 | missed |
| ff_hot_low_supply | monitor | 3.2 GHz | monitor_agreement_stretch | at most 1 | 3.218 | codes | -221.8% | 2.697 | missed (stretch) |
| ss_cold_fast_passives | monitor | 3.2 GHz | monitor_agreement | at most 2 | 2.678 | codes | -33.9% | 2.153 | missed |
| ss_cold_fast_passives | monitor | 3.2 GHz | monitor_agreement_stretch | at most 1 | 2.678 | codes | -167.8% | 2.153 | missed (stretch) |
| ff_hot_slow_passives | monitor | 3.2 GHz | monitor_agreement | at most 2 | 2.368 | codes | -18.4% | 2.697 | missed |
| ff_hot_slow_passives | monitor | 3.2 GHz | monitor_agreement_stretch | at most 1 | 2.368 | codes | -136.8% | 2.697 | missed (stretch) |
| ss_hot | model | corner | lock_time, lock_time_cold_fast | at most 2 | 0.7433 | us | +62.8% | 0.5167 | met |
| ss_hot | model | corner | harmonic_locks | at most 0 | 0 |  | +0.0% | 0 | met |
| ss_hot | model | corner | start_cases | at least 48 | 81 |  | +68.8% | 74 | met |
| ss_hot | model | corner | model_bandwidth_low, model_bandwidth_hot_slow | at least 60 | 24.57 | MHz | -59.1% | 63.81 | missed |
| ss_hot | model | corner | model_bandwidth_high, model_bandwidth_high_typical, model_bandwidth_cold_fast | at most 120 | 40.45 | MHz | +66.3% | 99.87 | met |
| ff_cold | model | corner | lock_time, lock_time_cold_fast | at most 2 |  | us |  | 0.7433 | not measured |
| ff_cold | model | corner | harmonic_locks | at most 0 | 0 |  | +0.0% | 0 | met |
| ff_cold | model | corner | start_cases | at least 48 | 82 |  | +70.8% | 97 | met |
| ff_cold | model | corner | model_bandwidth_low, model_bandwidth_hot_slow | at least 60 | 184.3 | MHz | +207.2% | 77.09 | met |
| ff_cold | model | corner | model_bandwidth_high, model_bandwidth_high_typical, model_bandwidth_cold_fast | at most 120 | 251.4 | MHz | -109.5% | 105.4 | missed |
| ff_hot_low_supply | model | corner | lock_time, lock_time_cold_fast | at most 2 | 0.7433 | us | +62.8% | 0.7433 | met |
| ff_hot_low_supply | model | corner | harmonic_locks | at most 0 | 0 |  | +0.0% | 0 | met |
| ff_hot_low_supply | model | corner | start_cases | at least 48 | 97 |  | +102.1% | 97 | met |
| ff_hot_low_supply | model | corner | model_bandwidth_low, model_bandwidth_hot_slow | at least 60 | 75.54 | MHz | +25.9% | 77.09 | met |
| ff_hot_low_supply | model | corner | model_bandwidth_high, model_bandwidth_high_typical, model_bandwidth_cold_fast | at most 120 | 100.7 | MHz | +16.1% | 105.4 | met |
| ss_cold_fast_passives | model | corner | lock_time, lock_time_cold_fast | at most 2 | 0.5033 | us | +74.8% | 0.5167 | met |
| ss_cold_fast_passives | model | corner | harmonic_locks | at most 0 | 0 |  | +0.0% | 0 | met |
| ss_cold_fast_passives | model | corner | start_cases | at least 48 | 70 |  | +45.8% | 74 | met |
| ss_cold_fast_passives | model | corner | model_bandwidth_low, model_bandwidth_hot_slow | at least 60 | 226.5 | MHz | +277.5% | 63.81 | met |
| ss_cold_fast_passives | model | corner | model_bandwidth_high, model_bandwidth_high_typical, model_bandwidth_cold_fast | at most 120 | 332 | MHz | -176.7% | 99.87 | missed |
| ff_hot_slow_passives | model | corner | lock_time, lock_time_cold_fast | at most 2 | 0.7433 | us | +62.8% | 0.7433 | met |
| ff_hot_slow_passives | model | corner | harmonic_locks | at most 0 | 0 |  | +0.0% | 0 | met |
| ff_hot_slow_passives | model | corner | start_cases | at least 48 | 95 |  | +97.9% | 97 | met |
| ff_hot_slow_passives | model | corner | model_bandwidth_low, model_bandwidth_hot_slow | at least 60 | 23.84 | MHz | -60.3% | 77.09 | missed |
| ff_hot_slow_passives | model | corner | model_bandwidth_high, model_bandwidth_high_typical, model_bandwidth_cold_fast | at most 120 | 32.09 | MHz | +73.3% | 105.4 | met |
| ss_hot | divider | 2.4 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ss_hot | divider | 3.2 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ff_cold | divider | 2.4 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ff_cold | divider | 3.2 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ff_hot_low_supply | divider | 2.4 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ff_hot_low_supply | divider | 3.2 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ss_cold_fast_passives | divider | 2.4 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ss_cold_fast_passives | divider | 3.2 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ff_hot_slow_passives | divider | 2.4 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |
| ff_hot_slow_passives | divider | 3.2 GHz | divide_ratio_low, divide_ratio_high | 8 | 8 |  | +0.0% | 8 | met |

| Case | Bench | Figure | Value | At the judged corner |
|---|---|---|---|---|
| ss_hot | block_interp_delay | interp_ps | 112 | 122.6 |
| ss_hot | block_interp_delay | vreg_v | 0.3808 | 0.3342 |
| ff_cold | block_interp_delay | interp_ps | not measured (ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.06667e-10, timestep = 2.5e-24: trouble with node "xbias.a", tra) |  |
| ff_cold | block_interp_delay | vreg_v | not measured (ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.06667e-10, timestep = 2.5e-24: trouble with node "xbias.a", tra) |  |
| ff_hot_low_supply | block_interp_delay | interp_ps | 85.09 |  |
| ff_hot_low_supply | block_interp_delay | vreg_v | 0.4031 |  |
| ss_hot | block_startup | settle_ns | 34.3 | 42.7 |
| ss_hot | block_startup | recovery_ns | 0.5527 | 0.1227 |
| ss_hot | block_startup | preset_v | 0.6001 | 0.603 |
| ss_hot | block_startup | unit_sink_ua | 2.972 | 3.617 |
| ss_hot | block_startup | unit_source_ua | 2.976 | 3.506 |
| ff_cold | block_startup | settle_ns | 22.6 | 18.05 |
| ff_cold | block_startup | recovery_ns | 0.3274 | 0.4935 |
| ff_cold | block_startup | preset_v | 0.6673 | 0.6657 |
| ff_cold | block_startup | unit_sink_ua | 5.348 | 4.32 |
| ff_cold | block_startup | unit_source_ua | 5.383 | 4.517 |
| ff_hot_low_supply | block_startup | settle_ns | 18.45 | 18.05 |
| ff_hot_low_supply | block_startup | recovery_ns | 0.5012 | 0.4935 |
| ff_hot_low_supply | block_startup | preset_v | 0.6017 | 0.6657 |
| ff_hot_low_supply | block_startup | unit_sink_ua | 4.206 | 4.32 |
| ff_hot_low_supply | block_startup | unit_source_ua | 4.243 | 4.517 |
| ss_hot | block_pump | icp2_step5_up_current_ua | 55.69 | 67.28 |
| ss_hot | block_pump | icp2_step5_dn_current_ua | 55.35 | 67.2 |
| ss_hot | block_pump | idle_step5_leak_na | 11.84 | -0.005002 |
| ff_cold | block_pump | icp2_step5_up_current_ua | 101.4 | 82.5 |
| ff_cold | block_pump | icp2_step5_dn_current_ua | 101.3 | 82.01 |
| ff_cold | block_pump | idle_step5_leak_na | -0.0241 | 18.32 |
| ff_hot_low_supply | block_pump | icp2_step5_up_current_ua | 79.05 | 82.5 |
| ff_hot_low_supply | block_pump | icp2_step5_dn_current_ua | 78.55 | 82.01 |
| ff_hot_low_supply | block_pump | idle_step5_leak_na | 18.43 | 18.32 |
| ss_hot | block_cloop | up_slope_mv_per_ns | 45.57 | 55.26 |
| ss_hot | block_cloop | dn_slope_mv_per_ns | 46.17 | 55.89 |
| ss_hot | block_cloop | preset_vctrl_v | 0.6001 | 0.603 |
| ss_hot | block_cloop | preset_rise_ns | 2.727 | 2.401 |
| ss_hot | block_cloop | preset_fall_ns | 2.497 | 2.234 |
| ff_cold | block_cloop | up_slope_mv_per_ns | 122.6 | 99.42 |
| ff_cold | block_cloop | dn_slope_mv_per_ns | 126.9 | 103.2 |
| ff_cold | block_cloop | preset_vctrl_v | 0.6673 | 0.6657 |
| ff_cold | block_cloop | preset_rise_ns | 0.9942 | 1.092 |
| ff_cold | block_cloop | preset_fall_ns | 0.9566 | 1.038 |
| ff_hot_low_supply | block_cloop | up_slope_mv_per_ns | 95.36 | 99.42 |
| ff_hot_low_supply | block_cloop | dn_slope_mv_per_ns | 98.88 | 103.2 |
| ff_hot_low_supply | block_cloop | preset_vctrl_v | 0.6017 | 0.6657 |
| ff_hot_low_supply | block_cloop | preset_rise_ns | 1.151 | 1.092 |
| ff_hot_low_supply | block_cloop | preset_fall_ns | 1.077 | 1.038 |
| ss_hot | block_pfd | group2_drift_uv | 111.8 | 172.1 |
| ss_hot | block_pfd | inc_width_ps | 32.42 | 27.32 |
| ss_hot | block_pfd | dec_width_ps | 35.33 | 29.29 |
| ss_hot | block_pfd | blind_ps | 60.33 | 51.03 |
| ff_cold | block_pfd | group2_drift_uv | 113.7 | 52.9 |
| ff_cold | block_pfd | inc_width_ps | 19.82 | 23.24 |
| ff_cold | block_pfd | dec_width_ps | 21.68 | 25.67 |
| ff_cold | block_pfd | blind_ps | 37.68 | 44.08 |
| ff_hot_low_supply | block_pfd | group2_drift_uv | 138.7 | 52.9 |
| ff_hot_low_supply | block_pfd | inc_width_ps | 24.64 | 23.24 |
| ff_hot_low_supply | block_pfd | dec_width_ps | 27.08 | 25.67 |
| ff_hot_low_supply | block_pfd | blind_ps | 46.62 | 44.08 |
| ss_hot | block_ladder | vrefhi_v | 0.627 | 0.627 |
| ss_hot | block_ladder | vrefsr_v | 0.4877 | 0.4877 |
| ss_hot | block_ladder | vreflo_v | 0.2185 | 0.2185 |
| ss_hot | block_ladder | current_ua | 2.639 | 2.639 |
| ff_cold | block_ladder | vrefhi_v | 0.693 | 0.693 |
| ff_cold | block_ladder | vrefsr_v | 0.539 | 0.539 |
| ff_cold | block_ladder | vreflo_v | 0.2415 | 0.2415 |
| ff_cold | block_ladder | current_ua | 4.375 | 4.375 |
| ff_hot_low_supply | block_ladder | vrefhi_v | 0.627 | 0.693 |
| ff_hot_low_supply | block_ladder | vrefsr_v | 0.4877 | 0.539 |
| ff_hot_low_supply | block_ladder | vreflo_v | 0.2185 | 0.2415 |
| ff_hot_low_supply | block_ladder | current_ua | 3.958 | 4.375 |

| Case | Not run | Because |
|---|---|---|
| ss_cold_fast_passives | loop at 2.4 GHz | the point of lock_crossed_fast and loop_bandwidth_crossed_fast, run in every sign-off run |
| ff_hot_slow_passives | loop at 3.2 GHz | the point of lock_crossed_slow and loop_bandwidth_crossed_slow, run in every sign-off run |
| ss_cold_fast_passives | block_interp_delay, block_startup, block_pump, block_cloop, block_pfd, block_ladder | signoff sim refuses --at cspread on a deck whose own lines never name it, though its cells use it, so the model bench's fit runs this deck at this case |
| ff_hot_slow_passives | block_interp_delay, block_startup, block_pump, block_cloop, block_pfd, block_ladder | signoff sim refuses --at cspread on a deck whose own lines never name it, though its cells use it, so the model bench's fit runs this deck at this case |
<!-- crossings table end -->

### What failed

The divider met its rows at every crossing, the monitor met its row at ff_cold (1.248 codes), and every block deck that signoff could run at a crossing finished except the interpolator deck at ff and -40 °C. Everything else that missed or stopped is listed below, with its failure note under doc/failures.

| Case | What missed or stopped | Note |
|---|---|---|
| ss_hot | the loop did not lock at 2.4 or 3.2 GHz, at 24.02 and 26.27 MHz, and the model gave 24.6 to 40.4 MHz | loop-gain-temperature-crossings.md |
| ss_hot | band_overlap -1.01 %, between bands 0 and 1 (the tuning bench first stopped on band 3 read on the fixed clock, which the bench now hands to its slow clocks) | band-overlap-ss-hot.md, tuning-band3-ss-hot.md |
| ss_hot | monitor_agreement, 3.797 codes | monitor-agreement-crossings.md |
| ff_cold | the loop locked, but at 329.5 MHz at 3.2 GHz and ringing at 2.4 GHz, and the model gave 184.3 to 251.4 MHz | loop-gain-temperature-crossings.md |
| ff_cold | every search start of the model ended in CAL_FAIL, so lock_time has no figure | model-search-cal-fail-ff-cold.md |
| ff_cold | every transient with the input buffer stopped on its time step, and block_interp_delay, which signoff runs without a rerun, has no figure | interp-deck-step-ff-cold.md |
| ff_hot_low_supply | loop bandwidth 59.84 MHz at 3.2 GHz, 0.3 % short of 60 MHz (62.11 MHz at ff_hot), and monitor_agreement, 3.218 codes | monitor-agreement-crossings.md |
| ss_cold_fast_passives | loop bandwidth at 3.2 GHz too fast to fit (model 226.5 MHz), model up to 332 MHz, and monitor_agreement, 2.678 codes | loop-bandwidth-passive-crossings-other-rate.md |
| ff_hot_slow_passives | loop bandwidth 27.76 MHz at 2.4 GHz, model down to 23.84 MHz, band_overlap -3.91 %, and monitor_agreement, 2.368 codes | loop-bandwidth-passive-crossings-other-rate.md, band-overlap-slow-passives.md |

model_agreement misses at every loop point, as at the judged corners. The two loop points left out are judged by the locked crossed rows in every sign-off run. In CI 31002c2 the loop did not lock at either (lock_crossed_fast and lock_crossed_slow at 0), loop_bandwidth_crossed_fast had no figure and loop_bandwidth_crossed_slow was 26.12 MHz.

Most misses come from one cause. The pump current is V_GS/R_ref, so the loop gain follows the temperature and the resistor spread through V_GS and R and the capacitor spread through C_loop, and the judged corners pair these so that they partly cancel. The crossings undo that pairing in both directions.

### Mends made during the study

Three changes were made while the study ran, each where a bench, not the circuit, stopped at a crossing. None of them moves a figure at the judged corners, because each acts only where a run had failed before, and the cloop deck's figures at tt, ss_cold and ff_hot were checked to the last printed digit.

- The cloop deck's preset transients run 8 ns in place of 5 ns (cloop-preset-window-ss-hot.md).
- `parade_tap.spice.run` repeats a transient that stops on its time step at half its maximum step, and its notes no longer quote the words that signoff takes for an error (interp-deck-step-ff-cold.md).
- The loop bench starts at the fitted preset level where no VCTRL below VH starts the line 8 % short of the period (loop-preset-near-vh-ss-hot.md).
- The tuning bench keeps a 2.4 GHz step only while every settled P8 arrival keeps the spacing of its launch within 25 %, and hands the first squeezed step and every lower level of that band to its slow clocks (tuning-band3-ss-hot.md). Its figures, band tables and decks at tt, ss_cold and ff_hot were unchanged in `signoff sim signoff/parade_tap.toml tuning -j 3 --out /tmp/pt/tunefix/judged` at 89b89c7, and the ss_hot tuning run of the table above is from 036394e, whose bench code is that of 89b89c7.

### Record of the runs

Every run used the circuits of commit df97932, whose netlists are those of CI 31002c2, because no file under spice/ changed during the study. The folder was made by `python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3 --reference /tmp/ci6/main/build/signoff/parade_tap/spec/values.csv` from commit f72c143. The runs that the mends concern were repeated after commit 450d64e with `--case ss_hot --bench loop -j 1` and `--case ff_cold --bench loop --bench tuning --bench monitor -j 2` on the same folder, and the table was written with `--table-only`. In this pass a run's commit was read when the run ended, so the commits in the table are those of HEAD at that time, and a + marks a run that ended while a bench change was not yet committed. The driver now reads the commit when a run starts.

The CPU in the table is that of the runs kept. The first attempts of the six repeated runs took 1502 s more, and an earlier pass that stopped at the first failures took about 1300 s, so the study took about 2.5 core-hours in all.

### Not covered

- pt_ckdet has no bench that signoff runs, so CKLOSS was not timed at any crossing.
- The block decks were not run at the two passive cases, where only the model bench's fit ran them.
- block_interp_delay stops at ff_hot too, where the deck's KLU finds no operating point and signoff runs it without the rerun that the fit makes, so the deck table has no judged-corner figure for it at ff_cold and ff_hot_low_supply.
