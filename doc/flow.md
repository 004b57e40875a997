# Flow of the control logic

pt_ctrl (rtl/) goes through the stock OpenROAD-flow-scripts flow in $FLOW_HOME on the asap7 platform, from SystemVerilog to a routed block. The flow's settings are in flow/config.mk and its constraints in flow/pt_ctrl.sdc. flow/run.sh runs it into a folder that you name, outside the repository, and the flow bench (benches/flow.py) runs that script and then times the routed block at the slow and the fast corner. Nothing that the flow writes (databases, DEF, SPEF, GDS, logs) is committed.

## Running it

Run the bench with its own run folder:

    make flow FLOW_DIR=/tmp/flow
    python3 benches/flow.py /tmp/flow

Without FLOW_DIR, `make flow` runs in /tmp/parade-tap-flow. The sign-off runs it as the command bench `flow`, once and not for each corner, in its own run folder. To route without the timing step, run `flow/run.sh /tmp/flow`. The flow uses $NUM_CORES threads (2 by default). Its results are in RUN/orfs/results/asap7/pt_ctrl/base when the bench runs it.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog with a package, read by Yosys's built-in read_slang |
| CORNER | WC | Synthesis maps against the slow Liberty |
| ABC_AREA | 1 | Setup holds with a wide margin at 400 MHz, so synthesis saves area |
| CORNERS | slow fast | Placement, clock tree and routing repair at both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | The kit's SS and FF Liberty of the RVT cells |
| HOLD_SLACK_MARGIN | 20 (ps) | The flow's own timing before extraction differed from the final timing by up to 8 ps |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | Room for about 160 hold buffers and a clean route |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 4, 2 | Padding clears pin access on M1 and M2 and cuts the detailed router's CPU by about a fifth |

The run stops after the final report (6_final.odb and its SPEF), so the GDS merge in KLayout is not run. The ORFS Makefile and scripts are used as installed.

## Constraints

The SDC is in ps and fF.

| Constraint | Value | Reason |
|---|---|---|
| Clock clkdiv on port clk | 2500 ps (400 MHz) | CLKDIV is CK / 8, and CK reaches 3.2 GHz |
| Setup uncertainty | 100 ps (4 % of the period) | Margin for the divider's jitter and supply noise |
| Hold uncertainty | 20 ps | Margin for clock skew beyond the extracted tree |
| Timing derate | 0.95 early, 1.05 late | On-chip variation, on cell and net delays of clock and data |
| Register interface inputs | 500 ps max, 0 min | The master is clocked by CLKDIV, and its launch may come as early as the clock edge |
| Outputs | 500 ps max, 0 min | The read data goes to logic clocked by CLKDIV, and the analog controls must settle within the cycle |
| rst_n, ckloss, mon, hl, alive, railhi, railsr, raillo | set_max_delay -ignore_clock_latency 500 ps, set_false_path -hold | Asynchronous inputs |
| Input drive, output load | BUFx2_ASAP7_75t_R, 2 fF | |

Each asynchronous input reaches the first flip-flop of its synchroniser (or, for rst_n and ckloss, the reset pins of the two reset synchronisers) within 500 ps, which keeps the three bits of hl within a fifth of a period of each other. The hold check is removed from these inputs only. The second flip-flop of every synchroniser is a normal register-to-register path, so it is timed for setup and hold (20 ps of hold slack and 2.3 ns of setup slack at the fast corner in the last run). A flag that reaches logic before its synchroniser misses the 500 ps bound at the slow corner, as the failure note "Flow misses setup on the flag inputs before the synchronisers" records.

## Timing step

The bench times flow/timing.tcl in one openroad session for each corner, with only that corner's Liberty loaded. It reads the kit's lists WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES from the flow's own make variables and checks that every slow file is an SS file and every fast file an FF file. The session reads 6_final.odb and flow/pt_ctrl.sdc, propagates the clock, extracts the routed nets afresh with the platform's RC rules, and takes the worst setup and hold slack, recovery and removal included. It then reads the derate back: it takes the arrivals at every register output with the SDC's derate, removes the derate and takes them again, and reports the smallest late ratio and the largest early ratio. The worst paths of each group and the output of check_setup are kept in paths_slow.txt and paths_fast.txt in the run folder.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | Worse setup slack of the two corners |
| hold_slack_ns | Worse hold slack of the two corners |
| route_violations | Violations in the detailed router's report, which must equal the last count in its log |
| derate_pct | Smaller of the late and the early derate read back, over both corners, to 0.001 % |
| cpu_s | CPU of the flow and both timing sessions |

A flow that fails, a report that is missing, unfinished or unreadable, or an infinite slack (no path timed) stops the bench with a non-zero exit before any figure is printed. The parsers are in python/parade_tap/flow.py and their tests in tests/test_flow.py.

## Results

These figures are from `signoff sim signoff/parade_tap.toml flow --corner tt -j 1` on a clone of commit 1014e1e, with the flow bench added to its configuration (run folder /tmp/pt/flow/sim1). The flow settings, the constraints (but for a comment) and the RTL are unchanged since. The clean run of the faults check gave the same four figures (`signoff run signoff/parade_tap.toml --only faults -j 1` on a clone of commit ad95346 whose configuration held only the flow bench and its fault).

| Corner | Setup slack | Hold slack | Derate read back |
|---|---|---|---|
| slow (SS, 0.63 V, 100 °C) | 0.4453 ns | 0.0514 ns | 5.000 % |
| fast (FF, 0.77 V, 25 °C) | 0.4744 ns | 0.0132 ns | 5.000 % |

| Figure | Value | Limit |
|---|---|---|
| flow.setup_slack_ns | 0.4453 | at least 0 |
| flow.hold_slack_ns | 0.0132 | at least 0 |
| flow.route_violations | 0 | at most 0 |
| flow.derate_pct | 5.000 | at least 5 |
| flow.cpu_s | 301 | |

The worst setup slack is that of the 500 ps bound on the asynchronous inputs. In the clock's own group the worst setup path starts at reg_addr, behind its 500 ps input delay, and has 1.22 ns of slack at the slow corner. The worst hold path runs from locked to the lock output register at the fast corner. More than half of the 162 hold buffers sit on the register interface inputs, whose minimum input delay is 0 ps. The block has 1214 cells after synthesis and 204 µm² of cell area at 37 % utilisation. The detailed router took four iterations (258, 8, 5 and 0 violations).

## Planted fault

tests/faults/flow_fast_corner_slow_liberty.patch sets FAST_LIB_FILES to the slow Liberty, as the line above it. The flow then repairs hold at the slow corner only and inserts 76 hold buffers in place of 162. With the patch, the bench gave a hold slack of -0.0121 ns at the fast corner (from reg_wdata[0] to monitor_count[0] in the register file) and +0.0130 ns at the slow corner, so hold_slack fails, while setup (0.4454 ns), routing (0 violations) and the derate (5.000 %) still pass (`signoff sim` on a patched clone of 1014e1e, and again in the faults check above). The fault is caught by 12 ps only (the clean run has +13.2 ps at the fast corner), so check it again after a change of the register interface or its constraints.

## CPU

A run of the bench takes about 5 core-minutes. Four runs through signoff took 284 to 345 s: 301 s for the results above, 284 s with the fault planted, and 337 s (clean) and 345 s (fault) when the faults check ran the two side by side on a loaded machine. In the 301 s run the detailed router took 173 s, the global router with its repair 20 s and the other steps of the flow 85 s, much of that the 3 s in which each step reads the Liberty of both corners. The two timing sessions take about 3 s each, and make and the flow's metrics scripts the rest.
