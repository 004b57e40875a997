# parade-tap

parade-tap is a multiphase delay-locked loop on ASAP7 at 0.7 V. It takes a 2.4 to 3.2 GHz clock and makes eight phases 45° apart from an eight-stage pseudo-differential line, and a 7-bit current-mode interpolator blends adjacent phases for each lane. The line runs from its own supply VREG, made by an nmos_slvt source follower whose gate is the loop capacitor, so supply ripple is divided by the follower's g_m r_ds instead of multiplied by it. A two-bit switched load on every stage (the band) covers the range over corners. Three sense-amplifier samplers on taps 2, 4 and 6 detect a harmonic lock, and a fourth sampler clocked by the interpolator output forms the alignment monitor.

```
 CKIN ─[pt_inbuf]─ CK,CKB ───────────────────────────┬──────────────┬──────[pt_div8]─ CLKDIV
                     │                                │ CK (data)    └─[pt_ckdet]─ CKLOSS
 VREG domain         ▼                                ▼
   ┌─[L1]─[L2]─[D0]─P0─[D1]─P1─ … ─[D8]─P8─[D9]   [monitor sampler]◄─ CKOUT
   │        [pt_tapbuf] on every tap ─► tap lines ─► [pt_interp] ─────────┘
   │        [pt_restore] P0 ─► REF     P2,P4,P6 ─► [harmonic samplers] ─► HL
   │        [pt_restore] P8 ─► FB
   │                  REF, FB ─► [pt_pfd] ─► INC, DEC
 [pt_reg] ◄─ VCTRL ─ [pt_cp] + C_loop + preset switch     [rail comparators] ─► RAILHI, RAILSR, RAILLO
```

Every analog block is a hand-written SPICE subcircuit under spice/, sized from the kit tables in doc/kit_tables.md. The control logic pt_ctrl (rtl/) is synthesisable SystemVerilog clocked by CLKDIV: it presets the line, searches for the band, detects lock and loss of lock, holds the registers and runs the monitor sweep. A sampled z-domain model of the loop (model/) is fitted at each corner from block decks, and cocotb closes pt_ctrl around it. The blocks, their ports and the lane code are in doc/blocks.md, the logic in doc/control.md and doc/registers.md, the model in doc/model.md and the design figures in doc/datasheet.md.

## Results

The loop, tuning, ripple, divider, spacing, interp and monitor figures come from the schematic (transistor netlists of the blocks, with estimated wire loads), and the model figures from the model fitted to schematic block decks at the same corner. None comes from an extraction. Rows that are not met, and parts not built yet, are listed in signoff/pending with their reasons.

The loop, model, tuning, ripple, divider, logic and reset figures are from `.ci/run` on a clean clone of commit 0e7972d with an empty HOME on 2026-12-22 (run "CI 0e7972d"), which ran `signoff run signoff/parade_tap.toml` (SIGNOFF OPEN, every miss on the pending list, all three planted faults caught) and printed 126 core-minutes of CPU and 21 minutes of wall time on 8 cores. The interp figures are from the same script on a clean clone of 17adbac (run "CI 17adbac"), which still had the spacing, interp and monitor benches in the sign-off configuration and gave the same loop, model, tuning and ripple figures; it was stopped after the interp bench, because it was on course for about 250 core-minutes, and those three benches then moved to benches/outside_ci.toml (doc/failures/ci-cpu-new-benches.md). The spacing and monitor figures are from runs of `signoff sim signoff/parade_tap.toml BENCH --corner C --at fin_ghz=F` made while those benches were still in the sign-off configuration, on commits 1e971c2 to 73b60e9, whose line, tap buffers, restorers, pump and interpolator are the ones in the tables above (run "sim"). `signoff sim benches/outside_ci.toml BENCH` runs them now. A dash means that the bench printed no figure there.

| Row | Figure | Limit | tt 2.4 GHz | tt 3.2 GHz | ss_cold 2.4 GHz | ss_cold 3.2 GHz | ff_hot 2.4 GHz | ff_hot 3.2 GHz | Run |
|---|---|---|---|---|---|---|---|---|---|
| lock_typical, lock_all | loop.locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 | CI 0e7972d |
| static_phase_error | loop.phase_error_ps | at most 5 ps | 1.67 | 1.78 | 1.33 | 0.23 | 1.89 | 1.01 | CI 0e7972d |
| phase_spacing_locked | loop.spacing_error_ps | at most 4 ps | 1.58 | 1.65 | 1.32 | 0.64 | 2.00 | 1.02 | CI 0e7972d |
| loop_bandwidth_low, _high | loop.bandwidth_mhz | 60 to 120 MHz | 81.1 | 71.7 | 87.3 | 56.9 | 79.9 | 52.6 | CI 0e7972d |
| model_agreement | loop.model_error_pct | at most 20 % | 129.3 | 126.5 | 122.1 | 122.6 | 130.6 | 137.5 | CI 0e7972d |
| (band used) | loop.band |  | 2 | 1 | 0 | 0 | 3 | 3 | CI 0e7972d |
| (lock VCTRL, V) | loop.vctrl_lock_v |  | 0.539 | 0.540 | 0.530 | 0.568 | 0.427 | 0.495 | CI 0e7972d |
| (CPU of the point, s) | loop.cpu_s | aim 300 s | 380 | 364 | 378 | 411 | 372 | 352 | CI 0e7972d |
| ripple_jitter | ripple.added_pp_ps | at most 5 ps | 1.78 | 1.63 | 2.19 | 2.19 | 1.71 | 1.71 | CI 0e7972d |
| interpolator_inl | interp.inl_ps | at most 4 ps | 4.89 | 4.22 | 5.37 | 5.15 | 6.21 | 3.43 | CI 17adbac |
| phase_spacing | spacing.error_ps | at most 4 ps | 30.73 | 29.67 | 39.88 | 41.21 | 17.96 | 21.13 | sim |
| spacing_samples | spacing.samples | at least 20 | 20 | 20 | 20 | 20 | 20 | 20 | sim |
| monitor_agreement | monitor.code_error | at most 2 codes | 1.90 | 2.13 | - | - | 1.99 | 1.84 | sim |

| Row | Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| range_low | tuning.fmin_ghz | at most 2.4 GHz | 1.42 | 1.40 | 2.13 | CI 0e7972d |
| range_high | tuning.fmax_ghz | at least 3.2 GHz | 8.41 | 4.47 | 12.98 | CI 0e7972d |
| band_overlap | tuning.overlap_pct | at least 10 % | 42.8 | - | 55.6 | CI 0e7972d |
| lock_time | model.lock_time_us | at most 2 µs | 0.623 | 0.517 | 0.743 | CI 0e7972d |
| harmonic_locks | model.harmonic_locks | 0 | 0 | 0 | 0 | CI 0e7972d |
| start_cases | model.start_cases | at least 48 | 69 | 69 | 69 | CI 0e7972d |
| model_bandwidth_low | model.bw_min_mhz | at least 60 MHz | 84.5 | 64.2 | 77.4 | CI 0e7972d |
| model_bandwidth_high | model.bw_max_mhz | at most 120 MHz | 103.7 | 100.2 | 105.6 | CI 0e7972d |
| (CPU of the model bench, s) | model.cpu_s |  | 198 | 139 | 143 | CI 0e7972d |
| divide_ratio_low, _high | divider.ratio | exactly 8 | 8.000, 8.000 | 8.000, 8.000 | 8.000, 8.000 | CI 0e7972d |
| logic_bench | logic.failures | 0 | 0 | | | CI 0e7972d |
| logic_cases | logic.cases | at least 6 | 13 | | | CI 0e7972d |
| reset_unknowns | reset.unknown_outputs | 0 | 0 | | | CI 0e7972d |

The tt 2.4 GHz spacing figure is from the bench before its warm runs were shortened (attempt 1 of the line sizing). The spacing error is set by the pump's up and down mismatch, which puts a static error with a sigma of about 9 ps on the wrap spacing of each seed (doc/failures/pump-offset-static-error.md). The rail samplers now read VCTRL through a 10 ns filter, which locked ss_cold and ff_hot at 2.4 GHz, but its capacitors load C_loop at the loop bandwidth and took the 3.2 GHz points at ss_cold and ff_hot below 60 MHz (doc/attempts/loop_bandwidth_low.md). The tuning bench at ss_cold prints no overlap because band 3 gives one point in the window of its 2.4 GHz clock (doc/attempts/band_overlap.md). The interpolator's odd mux lags its even mux on the transistor taps (doc/attempts/interpolator_inl.md), and the monitor deck finds no operating point at ss_cold (doc/failures/monitor-op-ss-cold.md).

The planted faults are a search that restarts in the same band after a loss of lock (caught by the logic bench), C_loop written a decade small (model.bw_max_mhz past 1 GHz) and the divider's third stage clocked from the first stage's output (divider.ratio of 4). The power and flow benches are not built yet.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45 with the ASAP7 kit under $PDK_ROOT, Icarus Verilog and Yosys, and the Python packages of requirements.txt (cocotb among them). Only a last line of SIGNOFF PASS from `signoff` is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the whole sign-off (it installs the Python packages it needs, then runs `signoff run signoff/parade_tap.toml`):

    make signoff

Run the project's own tests:

    make test

While you work on one bench, run it at one corner with `signoff sim signoff/parade_tap.toml BENCH --corner tt`, for example `make sim-loop`, and the interp bench with `signoff sim benches/outside_ci.toml interp --corner tt`. The block benches under benches/blocks are listed in benches/blocks/README.md, and `make tables` sweeps the kit tables again.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the assemblies pt_line, pt_core and pt_dll |
| rtl/ | the control logic pt_ctrl, its lane decoder and the package generated from model/control.toml |
| model/ | the loop model, its fit from the block decks, the band search and the control table |
| benches/ | the sign-off benches tuning, divider, loop, model, logic, reset, ripple, spacing and monitor, the interp bench with its own configuration outside_ci.toml, the cocotb harness and the block decks |
| python/parade_tap/ | the ngspice runner, waveform reader and measurements that the benches use |
| tests/ | tests of every measurement, with their inputs in tests/cases/ |
| tools/ | the kit table sweep, the datasheet plots, the package generator and the synthesis check |
| doc/ | datasheet, design review, failure notes, attempts at missed rows |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
