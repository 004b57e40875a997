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

The figures are from `.ci/run` on a clean clone of commit 9e49ce2 with an empty HOME on 2026-12-23 (run "CI 9e49ce2"), which ran `signoff run signoff/parade_tap.toml` (SIGNOFF OPEN, every miss on the pending list, all three planted faults caught) and printed 151 core-minutes of CPU and 23 minutes of wall time on 8 cores. The interp bench runs outside the sign-off configuration, because its CPU would take the CI past its budget; its figures are from `signoff sim benches/outside_ci.toml interp --corner C --at fin_ghz=F -j 1` on commit 89a5540, whose line, tap buffers and interpolator are the ones of 9e49ce2 (run "sim 89a5540").

| Row | Figure | Limit | tt 2.4 GHz | tt 3.2 GHz | ss_cold 2.4 GHz | ss_cold 3.2 GHz | ff_hot 2.4 GHz | ff_hot 3.2 GHz | Run |
|---|---|---|---|---|---|---|---|---|---|
| lock_typical, lock_all | loop.locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 | CI 9e49ce2 |
| static_phase_error | loop.phase_error_ps | at most 5 ps | 1.22 | 1.33 | 0.71 | 0.74 | 1.53 | 0.64 | CI 9e49ce2 |
| phase_spacing_locked | loop.spacing_error_ps | at most 4 ps | 1.31 | 1.34 | 0.89 | 0.62 | 1.96 | 0.80 | CI 9e49ce2 |
| loop_bandwidth_low, _high | loop.bandwidth_mhz | 60 to 120 MHz | 93.7 | 76.1 | 96.1 | 67.2 | 101.2 | 62.2 | CI 9e49ce2 |
| model_agreement | loop.model_error_pct | at most 20 % | 135.0 | 136.0 | 128.3 | 128.8 | 130.3 | 148.2 | CI 9e49ce2 |
| (band used) | loop.band |  | 2 | 1 | 0 | 0 | 3 | 3 | CI 9e49ce2 |
| (lock VCTRL, V) | loop.vctrl_lock_v |  | 0.538 | 0.540 | 0.530 | 0.568 | 0.427 | 0.495 | CI 9e49ce2 |
| (CPU of the point, s) | loop.cpu_s | aim 300 s | 398 | 364 | 409 | 422 | 391 | 419 | CI 9e49ce2 |
| ripple_jitter | ripple.added_pp_ps | at most 5 ps | 1.76 | 1.63 | 2.18 | 2.18 | 1.69 | 1.69 | CI 9e49ce2 |
| phase_spacing | spacing.error_ps | at most 4 ps | 9.71 | 8.22 | 13.51 | 13.20 | 12.25 | 9.92 | CI 9e49ce2 |
| spacing_samples | spacing.samples | at least 20 | 20 | 20 | 20 | 20 | 20 | 20 | CI 9e49ce2 |
| monitor_agreement | monitor.code_error | at most 2 codes | 1.45 | 2.09 | 1.94 | 2.15 | 1.80 | 2.64 | CI 9e49ce2 |
| interpolator_inl | interp.inl_ps | at most 4 ps | 4.76 | 4.11 | 5.23 | 4.67 | 5.63 | 2.93 | sim 89a5540 |

| Row | Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| range_low | tuning.fmin_ghz | at most 2.4 GHz | 0.908 | 0.377 | 2.129 | CI 9e49ce2 |
| range_high | tuning.fmax_ghz | at least 3.2 GHz | 8.39 | 4.47 | 12.92 | CI 9e49ce2 |
| band_overlap | tuning.overlap_pct | at least 10 % | 21.4 | 49.5 | 6.3 | CI 9e49ce2 |
| lock_time | model.lock_time_us | at most 2 µs | 0.623 | 0.517 | 0.743 | CI 9e49ce2 |
| harmonic_locks | model.harmonic_locks | 0 | 0 | 0 | 0 | CI 9e49ce2 |
| start_cases | model.start_cases | at least 48 | 69 | 69 | 69 | CI 9e49ce2 |
| model_bandwidth_low | model.bw_min_mhz | at least 60 MHz | 84.5 | 64.0 | 77.4 | CI 9e49ce2 |
| model_bandwidth_high | model.bw_max_mhz | at most 120 MHz | 103.7 | 100.0 | 105.6 | CI 9e49ce2 |
| (CPU of the model bench, s) | model.cpu_s |  | 230 | 156 | 184 | CI 9e49ce2 |
| divide_ratio_low, _high | divider.ratio | exactly 8 | 8.000, 8.000 | 8.000, 8.000 | 8.000, 8.000 | CI 9e49ce2 |
| logic_bench | logic.failures | 0 | 0 | | | CI 9e49ce2 |
| logic_cases | logic.cases | at least 6 | 13 | | | CI 9e49ce2 |
| reset_unknowns | reset.unknown_outputs | 0 | 0 | | | CI 9e49ce2 |

The spacing error comes from the line's own mismatch and the static error that the pump's offsets leave on the wrap spacing; the pump's full-size replica took it from 18 to 41 ps down to 8 to 14 ps, with every load of pt_dll on the seeded blocks (doc/attempts/phase_spacing.md). The tuning bench measures a band that passes no edge on the 2.4 GHz clock on a slower clock with VREG held at its 2.4 GHz value, and judges the overlap over the windows that the band search accepts, so ff_hot misses at 6.3 % (doc/attempts/band_overlap.md). The monitor misses at 3.2 GHz by the monitor sampler's own clock-to-decision delay (doc/failures/monitor-sampler-aperture.md), and the interpolator's odd mux lags its even mux on the transistor taps (doc/attempts/interpolator_inl.md).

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
