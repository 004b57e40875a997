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
 [pt_reg] ◄─ VCTRL ─ [pt_cp] + C_loop + preset switch     [rail comparators] ─► RAILHI, RAILLO
```

Every analog block is a hand-written SPICE subcircuit under spice/, sized from the kit tables in doc/kit_tables.md. The blocks, their ports and the lane code are in doc/blocks.md, the design figures in doc/datasheet.md, and the rules for the control logic in doc/control.md.

## Results

Every figure below comes from the schematic (transistor netlists of the blocks, with estimated wire loads). None comes from an extraction, and none from the model, which is not built yet. Rows that are not met, and parts not built yet, are listed in signoff/pending.

The figures are from the run of `signoff run signoff/parade_tap.toml` on 2026-12-22, schematic netlists at every point. A dash means the bench printed no figure there.

| Row | Figure | Limit | tt 2.4 GHz | tt 3.2 GHz | ss_cold 2.4 GHz | ss_cold 3.2 GHz | ff_hot 2.4 GHz | ff_hot 3.2 GHz | Status |
|---|---|---|---|---|---|---|---|---|---|
| lock_typical, lock_all | loop.locked | 1 | 1 | 1 | 1 | 0 | - | 1 | lock_typical met; lock_all pending |
| static_phase_error | loop.phase_error_ps | at most 5 ps | 2.48 | 2.50 | 1.06 | 0.22 | - | 2.83 | pending (ff_hot 2.4 GHz) |
| phase_spacing_locked | loop.spacing_error_ps | at most 4 ps | 2.73 | 2.40 | 1.46 | 1.51 | - | 3.01 | pending (ff_hot 2.4 GHz) |
| loop_bandwidth_low, _high | loop.bandwidth_mhz | 60 to 120 MHz | 90.2 | 76.7 | 90.1 | 50.5 | - | 68.1 | pending |
| (band used) | loop.band | | 1 | 0 | 0 | 0 | - | 3 | |
| (sampler clock delay from P0) | loop.clock_delay_ps | | 21.2 | 20.0 | 21.2 | 19.6 | - | 20.5 | |
| (CPU of the point) | loop.cpu_s | aim 600 s | 1223 | 857 | 1003 | 848 | - | 1366 | |
| divide_ratio_low, _high | divider.ratio | exactly 8 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | met |

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| range_low | tuning.fmin_ghz | at most 2.4 GHz | 1.41 | 1.48 | 2.24 | met |
| range_high | tuning.fmax_ghz | at least 3.2 GHz | 8.30 | 4.51 | 12.60 | met |
| band_overlap | tuning.overlap_pct | at least 10 % | 60.2 | - | 61.4 | pending (ss_cold) |
| (window) | tuning.vl_v, tuning.vh_v | | 0.441 to 0.640 V | 0.451 to 0.605 V | 0.407 to 0.675 V | |
| (band 0 at VH) | tuning.stage_band0_vh_ps | budget at most 35 ps | 15.1 | 27.7 | 9.9 | |

The tuning bench at ss_cold printed no overlap because band 3 gives one point in the window (doc/attempts/band_overlap.md). The loop bench at ff_hot and 2.4 GHz found no band, because its search does not sweep VCTRL low enough there (doc/failures/loop-search-range-ff-hot.md). The rows of the model, ripple, interp, monitor, spacing, power, logic and flow benches are not built yet, and model_agreement needs the model. All of these stand in signoff/pending.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, and ngspice 45 with the ASAP7 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff` is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the whole sign-off (it installs the Python packages it needs, then runs `signoff run signoff/parade_tap.toml`):

    make signoff

Run the project's own tests:

    make test

While you work on one bench, run it at one corner with `signoff sim signoff/parade_tap.toml BENCH --corner tt`, for example `make sim-loop`. The block benches under benches/blocks are listed in benches/blocks/README.md, and `make tables` sweeps the kit tables again.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the assemblies pt_line, pt_core and pt_dll |
| benches/ | the sign-off benches tuning, divider and loop, and the block benches |
| python/parade_tap/ | the ngspice runner, waveform reader and measurements that the benches use |
| tests/ | tests of every measurement, with their inputs in tests/cases/ |
| tools/ | the kit table sweep and the datasheet plots |
| doc/ | datasheet, design review, failure notes, attempts at missed rows |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
