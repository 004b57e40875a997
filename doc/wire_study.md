# Doubled wire loads

No analog block of parade-tap is drawn on ASAP7, so the wire loads of the schematic are estimates: 0.15 fF on every net inside a block and 1 fF on every tap line, each times the corner parameter `wire`. The wire study runs every bench that carries those loads with `wire = 2` and compares each row's margin with the same run at `wire = 1`.

## Running the study

The study runs outside CI. You start it with

    make study-wire

which runs `python3 tools/wire_study.py run --out build/wire_study`, that is `signoff sim signoff/parade_tap.toml BENCHES --at wire=2` on every bench with wire loads at every corner, and then `python3 tools/wire_study.py report`, which writes the table below from the values.csv of that run and of a sign-off run of the same netlists at `wire = 1`, and draws doc/plots/wire_study.png. By default the run at `wire = 1` is the last `make signoff` of the checkout (build/signoff/parade_tap/spec/values.csv). Set WIRE1_VALUES and WIRE1_RUN to name another run.

The flow and reset benches have no analog cell and so no wire load, and block_ladder is a DC operating point of the ladder, whose nets carry no wire load. These three are not run.

## Results

The run at `wire = 2` is `python3 tools/wire_study.py run --out /tmp/pt/wire/run1 -j 3` on commit df97932, that is `signoff sim signoff/parade_tap.toml tuning divider loop model logic block_startup block_pump block_cloop block_pfd block_interp_delay ripple monitor spacing interp power --at wire=2 -j 3 --out /tmp/pt/wire/run1`, which took 178 core-minutes and 61 minutes of wall time beside other runs. The run at `wire = 1` is CI 31002c2, whose netlists, decks and bench code are those of df97932. Both are schematic runs.

Doubling the wire loads costs one row and one point that were met at `wire = 1`:

- loop_bandwidth_low falls from 62.11 to 58.96 MHz at ff_hot and 3.2 GHz, under the 60 MHz of the specification. The loop gain falls where it was already lowest, most likely because the heavier loads change the line's delay per volt of VCTRL at the lock point (the run does not print that slope). This point had 3.5 % of margin at `wire = 1` (the open item bandwidth_margin), and a higher pump code in band 3 would lift ff_hot at 2.4 GHz and the model's bandwidth at ff_hot past 120 MHz, so no pump code mends it without costing a row at `wire = 1`. The fix is the pump reference that follows C_loop and the input rate, with the pump's current set on the model at both wire loads.
- monitor_agreement misses at tt and ff_hot at 2.4 GHz as well (2.29 and 2.47 codes), and grows at every point but ss_cold 2.4 GHz, by up to 0.87 codes. This row misses at `wire = 1` by the monitor sampler's clock-to-decision delay (doc/failures/monitor-sampler-aperture.md), and heavier loads on CK and CKOUT are expected to lengthen that delay, although the run does not print it. The second, matched sampler that cancels the aperture is the fix at both wire loads.

The crossed fast loop point (ss_cold 2.4 GHz, rspread = cspread = 0.8) gave no figure at `wire = 2`, because the bench's model fit stopped with `drifts 0.000664233, 0.000568367, 0.000579567 do not settle` in its line deck. The row missed at `wire = 1` already, and the loop gain at that crossing is the work of the pump reference too.

Two rows gain. band_overlap at ff_hot rises from 6.28 to 10.25 %, met. interpolator_inl falls by 0.5 to 0.9 ps at every point (met at tt and ss_cold 3.2 GHz and at ff_hot 3.2 GHz with `wire = 2`). Neither gain was analysed further. Neither gain counts at `wire = 1`, where both rows still miss.

static_phase_error and phase_spacing_locked grow by about 1.1 to 1.3 ps at five of the six points and stay met (2.81 and 2.99 ps at worst against 4 and 5 ps). The seeded static error and phase spacing grow by 1.4 to 2.8 ps and 0.1 to 1.8 ps, and both missed already. This growth was not analysed further. The ripple jitter grows by 0.05 to 0.24 ps, the power by 0.054 mW and range_high falls by 6 to 8 %, all met with margin.

![Margins that moved most at wire = 2](plots/wire_study.png)

The plot shows, for the ten rows whose margin moved most, the point at which it moved most (stretch rows left out). It is drawn by `tools/wire_study.py report` with the table below.

<!-- wire study: begin -->
Written by tools/wire_study.py from the values.csv of CI 31002c2 (wire = 1) and of wire run of df97932 (wire = 2), both on the schematic. A margin is the distance to the limit as a share of the limit, positive when the row is met, and in the row's unit where the limit is zero.

| Row | Limit | Point | wire = 1 | wire = 2 | Margin at 1 | Margin at 2 | Moved |
|---|---|---|---|---|---|---|---|
| range_low | at most 2.4 GHz | tt | 0.9026 | 0.8973 | +62.4 % | +62.6 % | +0.2 points |
| range_low | at most 2.4 GHz | ss_cold | 0.3722 | 0.3671 | +84.5 % | +84.7 % | +0.2 points |
| range_low | at most 2.4 GHz | ff_hot | 2.129 | 2.109 | +11.3 % | +12.1 % | +0.8 points |
| range_high | at least 3.2 GHz | tt | 8.389 | 7.848 | +162.2 % | +145.2 % | -16.9 points |
| range_high | at least 3.2 GHz | ss_cold | 4.471 | 4.132 | +39.7 % | +29.1 % | -10.6 points |
| range_high | at least 3.2 GHz | ff_hot | 12.92 | 12.19 | +303.7 % | +281.0 % | -22.6 points |
| band_overlap | at least 10 % | tt | 17.89 | 21.05 | +78.9 % | +110.5 % | +31.6 points |
| band_overlap | at least 10 % | ss_cold | 34.92 | 38.31 | +249.2 % | +283.1 % | +33.9 points |
| band_overlap | at least 10 % | ff_hot | 6.28 | 10.25 | -37.2 % | +2.5 % | +39.7 points |
| lock_typical | at least 1 | tt fin_ghz=2.4 | 1 | 1 | +0.0 % | +0.0 % | +0.0 points |
| lock_typical | at least 1 | tt fin_ghz=3.2 | 1 | 1 | +0.0 % | +0.0 % | +0.0 points |
| lock_all | at least 1 | tt fin_ghz=2.4 | 1 | 1 | +0.0 % | +0.0 % | +0.0 points |
| lock_all | at least 1 | tt fin_ghz=3.2 | 1 | 1 | +0.0 % | +0.0 % | +0.0 points |
| lock_all | at least 1 | ss_cold fin_ghz=2.4 | 1 | 1 | +0.0 % | +0.0 % | +0.0 points |
| lock_all | at least 1 | ss_cold fin_ghz=3.2 | 1 | 1 | +0.0 % | +0.0 % | +0.0 points |
| lock_all | at least 1 | ff_hot fin_ghz=2.4 | 1 | 1 | +0.0 % | +0.0 % | +0.0 points |
| lock_all | at least 1 | ff_hot fin_ghz=3.2 | 1 | 1 | +0.0 % | +0.0 % | +0.0 points |
| static_phase_error | at most 5 ps | tt fin_ghz=2.4 | 1.223 | 2.477 | +75.5 % | +50.5 % | -25.1 points |
| static_phase_error | at most 5 ps | tt fin_ghz=3.2 | 1.331 | 2.602 | +73.4 % | +48.0 % | -25.4 points |
| static_phase_error | at most 5 ps | ss_cold fin_ghz=2.4 | 0.7067 | 1.833 | +85.9 % | +63.3 % | -22.5 points |
| static_phase_error | at most 5 ps | ss_cold fin_ghz=3.2 | 0.7384 | 0.06908 | +85.2 % | +98.6 % | +13.4 points |
| static_phase_error | at most 5 ps | ff_hot fin_ghz=2.4 | 1.518 | 2.805 | +69.6 % | +43.9 % | -25.7 points |
| static_phase_error | at most 5 ps | ff_hot fin_ghz=3.2 | 0.6432 | 1.871 | +87.1 % | +62.6 % | -24.6 points |
| phase_spacing_locked | at most 4 ps | tt fin_ghz=2.4 | 1.311 | 2.577 | +67.2 % | +35.6 % | -31.6 points |
| phase_spacing_locked | at most 4 ps | tt fin_ghz=3.2 | 1.339 | 2.55 | +66.5 % | +36.3 % | -30.3 points |
| phase_spacing_locked | at most 4 ps | ss_cold fin_ghz=2.4 | 0.8913 | 1.575 | +77.7 % | +60.6 % | -17.1 points |
| phase_spacing_locked | at most 4 ps | ss_cold fin_ghz=3.2 | 0.6188 | 0.6881 | +84.5 % | +82.8 % | -1.7 points |
| phase_spacing_locked | at most 4 ps | ff_hot fin_ghz=2.4 | 1.815 | 2.985 | +54.6 % | +25.4 % | -29.2 points |
| phase_spacing_locked | at most 4 ps | ff_hot fin_ghz=3.2 | 0.7957 | 1.923 | +80.1 % | +51.9 % | -28.2 points |
| loop_bandwidth_low | at least 60 MHz | tt fin_ghz=2.4 | 93.66 | 88.12 | +56.1 % | +46.9 % | -9.2 points |
| loop_bandwidth_low | at least 60 MHz | tt fin_ghz=3.2 | 76.06 | 76.22 | +26.8 % | +27.0 % | +0.3 points |
| loop_bandwidth_low | at least 60 MHz | ss_cold fin_ghz=2.4 | 96.14 | 92.81 | +60.2 % | +54.7 % | -5.5 points |
| loop_bandwidth_low | at least 60 MHz | ss_cold fin_ghz=3.2 | 67.18 | 67.87 | +12.0 % | +13.1 % | +1.1 points |
| loop_bandwidth_low | at least 60 MHz | ff_hot fin_ghz=2.4 | 100.7 | 102.8 | +67.8 % | +71.3 % | +3.5 points |
| loop_bandwidth_low | at least 60 MHz | ff_hot fin_ghz=3.2 | 62.11 | 58.96 | +3.5 % | -1.7 % | -5.2 points |
| loop_bandwidth_high | at most 120 MHz | tt fin_ghz=2.4 | 93.66 | 88.12 | +22.0 % | +26.6 % | +4.6 points |
| loop_bandwidth_high | at most 120 MHz | tt fin_ghz=3.2 | 76.06 | 76.22 | +36.6 % | +36.5 % | -0.1 points |
| loop_bandwidth_high | at most 120 MHz | ss_cold fin_ghz=2.4 | 96.14 | 92.81 | +19.9 % | +22.7 % | +2.8 points |
| loop_bandwidth_high | at most 120 MHz | ss_cold fin_ghz=3.2 | 67.18 | 67.87 | +44.0 % | +43.4 % | -0.6 points |
| loop_bandwidth_high | at most 120 MHz | ff_hot fin_ghz=2.4 | 100.7 | 102.8 | +16.1 % | +14.3 % | -1.7 points |
| loop_bandwidth_high | at most 120 MHz | ff_hot fin_ghz=3.2 | 62.11 | 58.96 | +48.2 % | +50.9 % | +2.6 points |
| lock_crossed_fast | at least 1 | ss_cold cspread=0.8 fin_ghz=2.4 rspread=0.8 | 0 |  | -100.0 % |  |  |
| lock_crossed_slow | at least 1 | ff_hot cspread=1.2 fin_ghz=3.2 rspread=1.2 | 0 | 0 | -100.0 % | -100.0 % | +0.0 points |
| loop_bandwidth_crossed_slow | at least 60 MHz | ff_hot cspread=1.2 fin_ghz=3.2 rspread=1.2 | 26.12 | 25.48 | -56.5 % | -57.5 % | -1.1 points |
| static_phase_error_seeded | at most 5 ps | tt fin_ghz=2.4 | 9.692 | 11.88 | -93.8 % | -137.6 % | -43.8 points |
| static_phase_error_seeded | at most 5 ps | tt fin_ghz=3.2 | 9.803 | 11.22 | -96.1 % | -124.4 % | -28.3 points |
| static_phase_error_seeded | at most 5 ps | ss_cold fin_ghz=2.4 | 13.88 | 15.8 | -177.6 % | -216.0 % | -38.4 points |
| static_phase_error_seeded | at most 5 ps | ss_cold fin_ghz=3.2 | 18.36 | 21.11 | -267.2 % | -322.2 % | -55.0 points |
| static_phase_error_seeded | at most 5 ps | ff_hot fin_ghz=2.4 | 9.902 | 12 | -98.0 % | -140.0 % | -42.0 points |
| static_phase_error_seeded | at most 5 ps | ff_hot fin_ghz=3.2 | 9.273 | 11.3 | -85.5 % | -126.0 % | -40.5 points |
| model_agreement | at most 20 % | tt fin_ghz=2.4 | 134.6 | 127.2 | -573.0 % | -536.0 % | +37.0 points |
| model_agreement | at most 20 % | tt fin_ghz=3.2 | 135.3 | 136.5 | -576.5 % | -582.5 % | -6.0 points |
| model_agreement | at most 20 % | ss_cold fin_ghz=2.4 | 128.2 | 125.4 | -541.0 % | -527.0 % | +14.0 points |
| model_agreement | at most 20 % | ss_cold fin_ghz=3.2 | 128 | 143.9 | -540.0 % | -619.5 % | -79.5 points |
| model_agreement | at most 20 % | ff_hot fin_ghz=2.4 | 135.9 | 135.1 | -579.5 % | -575.5 % | +4.0 points |
| model_agreement | at most 20 % | ff_hot fin_ghz=3.2 | 147.6 | 145.1 | -638.0 % | -625.5 % | +12.5 points |
| lock_time | at most 2 us | tt | 0.7433 | 0.7433 | +62.8 % | +62.8 % | +0.0 points |
| lock_time | at most 2 us | ss_cold | 0.5167 | 0.5167 | +74.2 % | +74.2 % | +0.0 points |
| lock_time | at most 2 us | ff_hot | 0.7433 | 0.7433 | +62.8 % | +62.8 % | +0.0 points |
| harmonic_locks | at most 0 | tt | 0 | 0 | +0 | +0 | +0 |
| harmonic_locks | at most 0 | ss_cold | 0 | 0 | +0 | +0 | +0 |
| harmonic_locks | at most 0 | ff_hot | 0 | 0 | +0 | +0 | +0 |
| start_cases | at least 48 | tt | 81 | 80 | +68.8 % | +66.7 % | -2.1 points |
| start_cases | at least 48 | ss_cold | 74 | 72 | +54.2 % | +50.0 % | -4.2 points |
| start_cases | at least 48 | ff_hot | 97 | 96 | +102.1 % | +100.0 % | -2.1 points |
| model_bandwidth_low | at least 60 MHz | tt | 84.3 | 84.32 | +40.5 % | +40.5 % | +0.0 points |
| model_bandwidth_low | at least 60 MHz | ss_cold | 63.81 | 63.06 | +6.4 % | +5.1 % | -1.3 points |
| model_bandwidth_low | at least 60 MHz | ff_hot | 77.09 | 76.86 | +28.5 % | +28.1 % | -0.4 points |
| model_bandwidth_high | at most 120 MHz | tt | 103.5 | 104.7 | +13.8 % | +12.7 % | -1.0 points |
| model_bandwidth_high | at most 120 MHz | ss_cold | 99.87 | 89.16 | +16.8 % | +25.7 % | +8.9 points |
| model_bandwidth_high | at most 120 MHz | ff_hot | 105.4 | 104.8 | +12.2 % | +12.7 % | +0.5 points |
| ripple_jitter | at most 5 ps | tt fin_ghz=2.4 | 1.762 | 1.906 | +64.8 % | +61.9 % | -2.9 points |
| ripple_jitter | at most 5 ps | tt fin_ghz=3.2 | 1.627 | 1.863 | +67.5 % | +62.7 % | -4.7 points |
| ripple_jitter | at most 5 ps | ss_cold fin_ghz=2.4 | 2.183 | 2.35 | +56.3 % | +53.0 % | -3.3 points |
| ripple_jitter | at most 5 ps | ss_cold fin_ghz=3.2 | 2.184 | 2.352 | +56.3 % | +53.0 % | -3.3 points |
| ripple_jitter | at most 5 ps | ff_hot fin_ghz=2.4 | 1.694 | 1.744 | +66.1 % | +65.1 % | -1.0 points |
| ripple_jitter | at most 5 ps | ff_hot fin_ghz=3.2 | 1.691 | 1.742 | +66.2 % | +65.2 % | -1.0 points |
| ripple_jitter_stretch | at most 2.5 ps | tt fin_ghz=2.4 | 1.762 | 1.906 | +29.5 % | +23.8 % | -5.7 points |
| ripple_jitter_stretch | at most 2.5 ps | tt fin_ghz=3.2 | 1.627 | 1.863 | +34.9 % | +25.5 % | -9.5 points |
| ripple_jitter_stretch | at most 2.5 ps | ss_cold fin_ghz=2.4 | 2.183 | 2.35 | +12.7 % | +6.0 % | -6.7 points |
| ripple_jitter_stretch | at most 2.5 ps | ss_cold fin_ghz=3.2 | 2.184 | 2.352 | +12.6 % | +5.9 % | -6.7 points |
| ripple_jitter_stretch | at most 2.5 ps | ff_hot fin_ghz=2.4 | 1.694 | 1.744 | +32.2 % | +30.2 % | -2.0 points |
| ripple_jitter_stretch | at most 2.5 ps | ff_hot fin_ghz=3.2 | 1.691 | 1.742 | +32.4 % | +30.3 % | -2.0 points |
| interpolator_inl | at most 4 ps | tt fin_ghz=2.4 | 4.805 | 4.296 | -20.1 % | -7.4 % | +12.7 points |
| interpolator_inl | at most 4 ps | tt fin_ghz=3.2 | 4.109 | 3.474 | -2.7 % | +13.1 % | +15.9 points |
| interpolator_inl | at most 4 ps | ss_cold fin_ghz=2.4 | 5.231 | 4.37 | -30.8 % | -9.3 % | +21.5 points |
| interpolator_inl | at most 4 ps | ss_cold fin_ghz=3.2 | 4.664 | 3.83 | -16.6 % | +4.2 % | +20.8 points |
| interpolator_inl | at most 4 ps | ff_hot fin_ghz=2.4 | 5.565 | 5.104 | -39.1 % | -27.6 % | +11.5 points |
| interpolator_inl | at most 4 ps | ff_hot fin_ghz=3.2 | 2.902 | 2.325 | +27.4 % | +41.9 % | +14.4 points |
| monitor_agreement | at most 2 codes | tt fin_ghz=2.4 | 1.365 | 2.293 | +31.8 % | -14.7 % | -46.4 points |
| monitor_agreement | at most 2 codes | tt fin_ghz=3.2 | 2.092 | 2.964 | -4.6 % | -48.2 % | -43.6 points |
| monitor_agreement | at most 2 codes | ss_cold fin_ghz=2.4 | 1.951 | 1.967 | +2.4 % | +1.6 % | -0.8 points |
| monitor_agreement | at most 2 codes | ss_cold fin_ghz=3.2 | 2.153 | 2.936 | -7.7 % | -46.8 % | -39.1 points |
| monitor_agreement | at most 2 codes | ff_hot fin_ghz=2.4 | 1.819 | 2.474 | +9.1 % | -23.7 % | -32.8 points |
| monitor_agreement | at most 2 codes | ff_hot fin_ghz=3.2 | 2.697 | 3.241 | -34.9 % | -62.1 % | -27.2 points |
| monitor_agreement_stretch | at most 1 codes | tt fin_ghz=2.4 | 1.365 | 2.293 | -36.5 % | -129.3 % | -92.8 points |
| monitor_agreement_stretch | at most 1 codes | tt fin_ghz=3.2 | 2.092 | 2.964 | -109.2 % | -196.4 % | -87.2 points |
| monitor_agreement_stretch | at most 1 codes | ss_cold fin_ghz=2.4 | 1.951 | 1.967 | -95.1 % | -96.7 % | -1.6 points |
| monitor_agreement_stretch | at most 1 codes | ss_cold fin_ghz=3.2 | 2.153 | 2.936 | -115.3 % | -193.6 % | -78.3 points |
| monitor_agreement_stretch | at most 1 codes | ff_hot fin_ghz=2.4 | 1.819 | 2.474 | -81.9 % | -147.4 % | -65.5 points |
| monitor_agreement_stretch | at most 1 codes | ff_hot fin_ghz=3.2 | 2.697 | 3.241 | -169.7 % | -224.1 % | -54.4 points |
| phase_spacing | at most 4 ps | tt fin_ghz=2.4 | 9.705 | 10.13 | -142.6 % | -153.3 % | -10.6 points |
| phase_spacing | at most 4 ps | tt fin_ghz=3.2 | 8.215 | 8.297 | -105.4 % | -107.4 % | -2.1 points |
| phase_spacing | at most 4 ps | ss_cold fin_ghz=2.4 | 13.51 | 14.53 | -237.8 % | -263.2 % | -25.5 points |
| phase_spacing | at most 4 ps | ss_cold fin_ghz=3.2 | 13.2 | 15 | -230.0 % | -275.0 % | -45.0 points |
| phase_spacing | at most 4 ps | ff_hot fin_ghz=2.4 | 12.25 | 12.65 | -206.2 % | -216.2 % | -10.0 points |
| phase_spacing | at most 4 ps | ff_hot fin_ghz=3.2 | 9.924 | 9.677 | -148.1 % | -141.9 % | +6.2 points |
| spacing_samples | at least 20 | tt fin_ghz=2.4 | 20 | 20 | +0.0 % | +0.0 % | +0.0 points |
| spacing_samples | at least 20 | tt fin_ghz=3.2 | 20 | 20 | +0.0 % | +0.0 % | +0.0 points |
| spacing_samples | at least 20 | ss_cold fin_ghz=2.4 | 20 | 20 | +0.0 % | +0.0 % | +0.0 points |
| spacing_samples | at least 20 | ss_cold fin_ghz=3.2 | 20 | 20 | +0.0 % | +0.0 % | +0.0 points |
| spacing_samples | at least 20 | ff_hot fin_ghz=2.4 | 20 | 20 | +0.0 % | +0.0 % | +0.0 points |
| spacing_samples | at least 20 | ff_hot fin_ghz=3.2 | 20 | 20 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_low | at least 8 | tt fin_ghz=2.4 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_low | at least 8 | tt fin_ghz=3.2 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_low | at least 8 | ss_cold fin_ghz=2.4 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_low | at least 8 | ss_cold fin_ghz=3.2 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_low | at least 8 | ff_hot fin_ghz=2.4 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_low | at least 8 | ff_hot fin_ghz=3.2 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_high | at most 8 | tt fin_ghz=2.4 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_high | at most 8 | tt fin_ghz=3.2 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_high | at most 8 | ss_cold fin_ghz=2.4 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_high | at most 8 | ss_cold fin_ghz=3.2 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_high | at most 8 | ff_hot fin_ghz=2.4 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| divide_ratio_high | at most 8 | ff_hot fin_ghz=3.2 | 8 | 8 | +0.0 % | +0.0 % | +0.0 points |
| power | at most 3 mW | tt fin_ghz=3.2 | 0.8493 | 0.9035 | +71.7 % | +69.9 % | -1.8 points |
| logic_bench | at most 0 | tt | 0 | 0 | +0 | +0 | +0 |
| logic_cases | at least 6 | tt | 17 | 17 | +183.3 % | +183.3 % | +0.0 points |
| reset_unknowns | at most 0 | tt | 0 |  | +0 |  |  |
| setup_slack | at least 0 ns | tt | 0.4453 |  | +0.4453 |  |  |
| hold_slack | at least 0 ns | tt | 0.0132 |  | +0.0132 |  |  |
| route_violations | at most 0 | tt | 0 |  | +0 |  |  |
| flow_derate | at least 5 | tt | 5 |  | +0.0 % |  |  |
| model_bandwidth_high_typical | at most 120 MHz | tt | 103.5 | 104.7 | +13.8 % | +12.7 % | -1.0 points |

Benches not run at wire = 2: reset (no analog cell, so no wire load); block_ladder (a DC deck whose nets carry no wire load); flow (no analog cell, so no wire load).
<!-- wire study: end -->
