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

Every figure below comes from the schematic (transistor netlists of the blocks, with estimated wire loads). None comes from an extraction, and none from the model, which is not built yet. The run is `signoff run signoff/parade_tap.toml`, whose benches are named in the last column. Rows that are not met, and parts not built yet, are listed in signoff/pending.

RESULTS_TABLE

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
