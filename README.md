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

The loop, tuning and divider figures come from the schematic (transistor netlists of the blocks, with estimated wire loads), and the model figures from the model fitted to schematic block decks at the same corner. None comes from an extraction. Rows that are not met, and parts not built yet, are listed in signoff/pending with their reasons.

The figures are from `.ci/run` on a clean clone of commit f057b4f with an empty HOME on 2026-12-22, which ran `signoff run signoff/parade_tap.toml` (SIGNOFF OPEN, every miss on the pending list, both planted faults caught) and printed 111 core-minutes of CPU and 16 minutes of wall time on 8 cores. Every figure but the CPU is the same as in the sign-off run of commit f5ea04d. A dash means that the bench printed no figure there.

| Row | Figure | Limit | tt 2.4 GHz | tt 3.2 GHz | ss_cold 2.4 GHz | ss_cold 3.2 GHz | ff_hot 2.4 GHz | ff_hot 3.2 GHz |
|---|---|---|---|---|---|---|---|---|
| lock_typical, lock_all | loop.locked | 1 | 1 | 1 | 0 | 1 | 0 | 1 |
| static_phase_error | loop.phase_error_ps | at most 5 ps | 0.88 | 0.05 | 0.96 | 0.52 | 4.35 | 2.50 |
| phase_spacing_locked | loop.spacing_error_ps | at most 4 ps | 1.34 | 1.12 | 1.53 | 1.53 | 4.06 | 2.35 |
| loop_bandwidth_low, _high | loop.bandwidth_mhz | 60 to 120 MHz | 65.2 | 57.0 | 85.7 | 56.8 | 145.5 | 65.9 |
| model_agreement | loop.model_error_pct | at most 20 % | 135.4 | 156.6 | 147.8 | 117.9 | 153.7 | 160.3 |
| (band used) | loop.band |  | 3 | 2 | 0 | 0 | 3 | 3 |
| (lock VCTRL, V) | loop.vctrl_lock_v |  | 0.570 | 0.591 | 0.530 | 0.569 | 0.420 | 0.487 |
| (CPU of the point, s) | loop.cpu_s | aim 300 s | 504 | 511 | 477 | 502 | 432 | 377 |

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| range_low | tuning.fmin_ghz | at most 2.4 GHz | 1.41 | 1.48 | 2.24 |
| range_high | tuning.fmax_ghz | at least 3.2 GHz | 8.30 | 4.51 | 12.60 |
| band_overlap | tuning.overlap_pct | at least 10 % | 60.2 | - | 61.4 |
| lock_time | model.lock_time_us | at most 2 µs | 0.743 | 0.517 | 0.743 |
| harmonic_locks | model.harmonic_locks | 0 | 0 | 0 | 0 |
| start_cases | model.start_cases | at least 48 | 69 | 69 | 69 |
| model_bandwidth_low | model.bw_min_mhz | at least 60 MHz | 65.3 | 56.8 | 83.2 |
| model_bandwidth_high | model.bw_max_mhz | at most 120 MHz | 82.1 | 87.7 | 107.2 |
| (CPU of the model bench, s) | model.cpu_s |  | 113 | 113 | 127 |
| divide_ratio_low, _high | divider.ratio | exactly 8 | 8.000, 8.000 | 8.000, 8.000 | 8.000, 8.000 |
| logic_bench | logic.failures | 0 | 0 | | |
| logic_cases | logic.cases | at least 6 | 13 | | |
| reset_unknowns | reset.unknown_outputs | 0 | 0 | | |

The tuning bench at ss_cold prints no overlap because band 3 gives one point in the window of its 2.4 GHz clock (doc/attempts/band_overlap.md). The loop at ss_cold and 2.4 GHz reached a spread of D - T just over the 1 ps that its lock rule allows, and at ff_hot and 2.4 GHz a ripple at the CLKDIV rate holds it unlocked (doc/failures/loop-clkdiv-ripple-ff-hot.md). The model's step response leads the transistor loop's (doc/failures/model-step-latency.md). Both planted faults are caught by `signoff run`: the C_loop written a decade small raises model.bw_max_mhz past 1 GHz, and the search that restarts in the same band after a loss of lock fails the logic bench. The ripple, interp, monitor, spacing, power and flow benches are not built yet.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45 with the ASAP7 kit under $PDK_ROOT, Icarus Verilog and Yosys, and the Python packages of requirements.txt (cocotb among them). Only a last line of SIGNOFF PASS from `signoff` is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the whole sign-off (it installs the Python packages it needs, then runs `signoff run signoff/parade_tap.toml`):

    make signoff

Run the project's own tests:

    make test

While you work on one bench, run it at one corner with `signoff sim signoff/parade_tap.toml BENCH --corner tt`, for example `make sim-loop`. The block benches under benches/blocks are listed in benches/blocks/README.md, and `make tables` sweeps the kit tables again.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the assemblies pt_line, pt_core and pt_dll |
| rtl/ | the control logic pt_ctrl, its lane decoder and the package generated from model/control.toml |
| model/ | the loop model, its fit from the block decks, the band search and the control table |
| benches/ | the sign-off benches tuning, divider, loop, model, logic and reset, the cocotb harness and the block decks |
| python/parade_tap/ | the ngspice runner, waveform reader and measurements that the benches use |
| tests/ | tests of every measurement, with their inputs in tests/cases/ |
| tools/ | the kit table sweep, the datasheet plots, the package generator and the synthesis check |
| doc/ | datasheet, design review, failure notes, attempts at missed rows |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
