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

The loop, tuning, ripple, divider, spacing, interp, monitor and analog power figures come from the schematic (transistor netlists of the blocks, with estimated wire loads), the model figures from the model fitted to schematic block decks at the same corner, the logic power from pt_ctrl synthesised onto the kit's typical Liberty with the activity of a gate-level run, and the flow figures from pt_ctrl routed by the stock OpenROAD flow on the asap7 platform, extracted with the platform's RC rules and timed on that extraction with the kit's slow and fast Liberty. No other figure comes from an extraction. Rows that are not met, and the findings of the studies below, are listed in signoff/pending with their reasons.

The figures are from `.ci/run` on a clean clone of commit def897e with an empty HOME (run "CI def897e"), which ran `signoff run signoff/parade_tap.toml -j 3` (SIGNOFF OPEN, every miss on the pending list, all four planted faults caught) and printed the CPU of every bench point and of the whole run. The tables are written by `python3 tools/results_table.py build/signoff/parade_tap/spec/values.csv --run "CI def897e" --ci-log build/ci/run.log --readme README.md --datasheet doc/datasheet.md` from that run's folder and the log that .ci/run keeps, and the CPU of each bench point is in doc/attempts/bench_cpu.md. The loop bench reads the bandwidth from the phase-step response after lock, less the same run without the step, and the pump's sink current follows VCTRL through a tracking reference in pt_cp (doc/attempts/loop_bandwidth_high.md). Each loop point runs its transient once up to the step cycle in the ngspice library and goes on from there in two branches, with and without the step, and the eight points took 51.0 core-minutes. The run printed 171 core-minutes and 58 minutes of wall time, under the limit of 200 and over the aim of 120 (bench_cpu on the pending list).

<!-- results table: begin -->
Figures of run CI def897e, written by tools/results_table.py from that run's spec/values.csv. The run used 171 core-minutes of CPU and 58 minutes of wall time, as .ci/run printed.

| Row | Limit | tt 2.4 GHz | tt 3.2 GHz | ss_cold 2.4 GHz | ss_cold 3.2 GHz | ff_hot 2.4 GHz | ff_hot 3.2 GHz | From |
|---|---|---|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 | 1 |  |  |  |  | schematic |
| lock_all | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| static_phase_error | at most 5 ps | 0.2187 | 0.3753 | 0.5594 | 0.8602 | 0.4287 | 1.096 | schematic |
| phase_spacing_locked | at most 4 ps | 0.6176 | 0.6865 | 0.8453 | 0.7321 | 0.9774 | 1.335 | schematic |
| loop_bandwidth_low | at least 60 MHz | 101.7 | 104.5 | 93.41 | 78.34 | 79.15 | 101.4 | schematic |
| loop_bandwidth_high | at most 120 MHz | 101.7 | 104.5 | 93.41 | 78.34 | 79.15 | 101.4 | schematic |
| static_phase_error_seeded | at most 5 ps | 6.811 | 6.928 | 10.25 | 9.881 | 7.35 | 6.645 | schematic |
| model_agreement | at most 20 % | 129.3 | 132.9 | 136.8 | 131.8 | 137.2 | 138.3 | schematic |
| ripple_jitter | at most 5 ps | 1.765 | 1.63 | 2.187 | 1.682 | 1.697 | 1.219 | schematic |
| ripple_jitter_stretch (stretch) | at most 2.5 ps | 1.765 | 1.63 | 2.187 | 1.682 | 1.697 | 1.219 | schematic |
| interpolator_inl | at most 4 ps | 4.813 | 4.031 | 5.208 | 4.702 | 5.592 | 2.924 | schematic |
| monitor_agreement | at most 2 codes | 1.366 | 2.094 | 1.96 | 2.168 | 1.819 | 2.68 | schematic |
| monitor_agreement_stretch (stretch) | at most 1 codes | 1.366 | 2.094 | 1.96 | 2.168 | 1.819 | 2.68 | schematic |
| phase_spacing | at most 4 ps | 10.31 | 7.978 | 12.37 | 10.02 | 13.58 | 8.379 | schematic |
| spacing_samples | at least 20 | 20 | 20 | 20 | 20 | 20 | 20 | schematic |
| divide_ratio_low | at least 8 | 8 | 8 | 8 | 8 | 8 | 8 | schematic |
| divide_ratio_high | at most 8 | 8 | 8 | 8 | 8 | 8 | 8 | schematic |
| power | at most 3 mW |  | 0.8572 |  |  |  |  | schematic |
| divide_ratio_typical | at least 8 |  | 8 |  |  |  |  | schematic |

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| range_low | at most 2.4 GHz | 0.902 | 0.3721 | 2.128 | schematic |
| range_high | at least 3.2 GHz | 8.389 | 4.471 | 12.92 | schematic |
| band_overlap | at least 10 % | 17.78 | 34.87 | 6.28 | schematic |
| lock_time | at most 2 us | 0.7433 | 0.5167 | 0.7433 | model fitted to the schematic |
| harmonic_locks | at most 0 | 0 | 0 | 0 | model fitted to the schematic |
| start_cases | at least 48 | 81 | 73 | 97 | model fitted to the schematic |
| model_bandwidth_low | at least 60 MHz | 77.64 | 67.29 | 70.39 | model fitted to the schematic |
| model_bandwidth_high | at most 120 MHz | 87.77 | 73.55 | 85.39 | model fitted to the schematic |
| logic_bench | at most 0 | 0 |  |  | RTL with the model fitted to the schematic |
| logic_cases | at least 6 | 20 |  |  | RTL with the model fitted to the schematic |
| reset_unknowns | at most 0 | 0 |  |  | RTL |
| setup_slack | at least 0 ns | 0.4451 |  |  | routed block, RC extraction, kit Liberty |
| hold_slack | at least 0 ns | 0.0179 |  |  | routed block, RC extraction, kit Liberty |
| route_violations | at most 0 | 0 |  |  | routed block, RC extraction, kit Liberty |
| flow_derate | at least 5 | 5 |  |  | routed block, RC extraction, kit Liberty |
| model_bandwidth_high_typical | at most 120 MHz | 87.77 |  |  | model fitted to the schematic |
| startup_recovery | at most 80 ns | 0.3633 | 0.1727 | 6.994 | schematic |
| startup_preset | at most 20 ns | 5.543 | 7.285 | 3.787 | schematic |

| Row | Limit | Point | Figure | From |
|---|---|---|---|---|
| lock_crossed_fast | at least 1 | ss_cold cspread=0.8 fin_ghz=2.4 rspread=0.8 | 1 | schematic |
| lock_crossed_slow | at least 1 | ff_hot cspread=1.2 fin_ghz=3.2 rspread=1.2 | 1 | schematic |
| loop_bandwidth_crossed_fast | at most 120 MHz | ss_cold cspread=0.8 fin_ghz=2.4 rspread=0.8 | 206.7 | schematic |
| model_bandwidth_hot_slow | at least 60 MHz | ss_cold temp=125 | 30 | model fitted to the schematic |
| model_bandwidth_cold_fast | at most 120 MHz | ff_hot temp=-40 | 217.1 | model fitted to the schematic |

Rows with no figure in this run: loop_bandwidth_crossed_slow, lock_time_cold_fast.
<!-- results table: end -->

The spacing error comes from the line's own mismatch and the static error that the pump's offsets leave on the wrap spacing, which the spacing bench prints as spacing.static_error_ps (6.6 to 10.3 ps over its 20 seeds, doc/attempts/phase_spacing.md). The loop locks with both passive spreads against the corner's own pairing, but its bandwidth leaves the window there (204 MHz at ss_cold with both spreads at 0.8, and a response too slow to fall to 5 % of its peak within the run at ff_hot with both at 1.2), because the pump's tracking bias runs through a resistor while the loop capacitor follows cspread, so the loop gain goes as 1/(R C). The tuning bench measures a band that passes no edge on the 2.4 GHz clock on a slower clock with VREG held at its 2.4 GHz value, and judges the overlap over the windows that the band search accepts, so ff_hot misses at 6.3 % (doc/attempts/band_overlap.md). The monitor misses at 3.2 GHz by the monitor sampler's own clock-to-decision delay (doc/failures/monitor-sampler-aperture.md), and the interpolator's odd mux lags its even mux on the transistor taps (doc/attempts/interpolator_inl.md).

The planted faults are a search that restarts in the same band after a loss of lock (caught by the logic bench), C_loop written a decade small (model.bw_max_mhz past 1 GHz), the divider's third stage clocked from the first stage's output (divider.ratio of 4), and the flow's fast corner given the slow Liberty, so that hold is never repaired at the fast corner (flow.hold_slack_ns below zero).

## Studies

Three studies run outside the sign-off run, each as a make target that writes its own document. The wire study (doc/wire_study.md, `make study-wire`) runs every bench with the estimated wire loads doubled: loop_bandwidth_low at ff_hot and 3.2 GHz and monitor_agreement at 2.4 GHz then miss, and band_overlap at ff_hot and the interpolator INL gain. The crossings study (doc/crossings.md, `make crossings`) runs each block's shortest bench and the loop at the corner crossings, where the loop gain leaves the window at ss and 125 °C and at ff and -40 °C. Both studies ran on the pump before its tracking reference and were not run again; the model rows at the two temperature crossings run in every sign-off run and still miss. The noise estimate (doc/noise.md, `make noise`) combines kick sensitivities and `.noise` into an estimated 0.68 to 0.81 ps RMS added at P8 and 0.64 to 0.83 ps at CKOUT, on top of the input clock's own jitter, which passes unfiltered. Each document names its runs, and the datasheet (doc/datasheet.md) quotes them.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the assemblies pt_line, pt_core and pt_dll |
| rtl/ | the control logic pt_ctrl, its lane decoder and the package generated from model/control.toml |
| flow/ | the flow settings, constraints, run script and timing step of pt_ctrl |
| model/ | the loop model, its fit from the block decks, the band search and the control table |
| benches/ | the sign-off benches tuning, divider, loop, model, logic, reset, flow, ripple, spacing, monitor, interp and power, the cocotb harness, the gate-level testbench of the power bench and the block decks |
| python/parade_tap/ | the ngspice runners (batch and branched), waveform reader and measurements that the benches use |
| tests/ | tests of every measurement, with their inputs in tests/cases/ |
| tools/ | the kit table sweep, the datasheet plots and block figures, the package generator, the synthesis check, the lock search run alone, and the results and bench CPU tables of a sign-off run |
| doc/ | datasheet, design review, failure notes, attempts at missed rows |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45 and its shared library libngspice with the ASAP7 kit under $PDK_ROOT, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the Python packages of requirements.txt (cocotb among them). Only a last line of SIGNOFF PASS from `signoff` is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

While you work on one bench, run it at one corner with `signoff sim signoff/parade_tap.toml BENCH --corner tt`, for example `make sim-loop`. The block benches under benches/blocks are listed in benches/blocks/README.md, `make tables` sweeps the kit tables again, and `make flow` routes pt_ctrl (doc/flow.md). The studies outside the sign-off run have their own targets: `make study-wire`, `make crossings` and `make noise`.

Run the project's own tests, which install the Python packages first:

    make test

Run the whole sign-off:

    make signoff
