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
| HOLD_SLACK_MARGIN | 20 (ps) | Hold margin beyond the SDC's hold uncertainty, see Hold margin below |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | Room for about 160 hold buffers and a clean route |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 4, 2 | Padding clears pin access on M1 and M2 and cuts the detailed router's CPU by about a fifth |

The run stops after detailed routing (5_2_route.odb). Filler insertion, density fill, the final report (6_final.odb and its SPEF) and the GDS merge are not run, because the timing step extracts the routed block itself and fillers carry no signal. The ORFS Makefile and scripts are used as installed.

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

The bench times flow/timing.tcl in one openroad session for each corner, with only that corner's Liberty loaded. It reads the kit's lists WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES from the flow's own make variables and checks that every slow file is an SS file and every fast file an FF file. The session reads 5_2_route.odb and flow/pt_ctrl.sdc and propagates the clock. It extracts the routed nets with the platform's RC rules, writes them as SPEF and reads the SPEF back. extract_parasitics alone only fills the database and leaves every driver unannotated for the timer, so the read-back is what puts the wiring into the slack. The session then takes the worst setup and hold slack, recovery and removal included, and counts the max slew and max capacitance violations against the Liberty limits.

The session also reads the derate back: it takes the arrivals at every register output with the SDC's derate, removes the derate and takes them again, and reports the smallest late ratio and the largest early ratio.

Each session leaves these files in the run folder, named for its corner:

| File | Contents |
|---|---|
| timing_slow.txt | Figures of the corner, read by the bench |
| paths_slow.txt | Worst three paths of each group for setup and hold, and the slew and capacitance violators |
| parasitics_slow.spef | The extracted parasitics that were read back |
| annotation_slow.txt | report_parasitic_annotation -report_unannotated after the read-back |
| drivers_slow.txt | Every driver (input ports and output pins of cells) with its kind: cell, unloaded, constant or port |
| checks_slow.txt | check_setup -verbose |

The bench stops with a non-zero exit, before any figure is printed, on any of these:

- a driver with a load that has no parasitics, or only some of its loads annotated,
- any finding of check_setup (unconstrained endpoints, registers without a clock, inputs without a delay, combinational loops, missing generated clocks and the like),
- any max slew or max capacitance violation at either corner.

A driver of no load may stay unannotated, because no wire is timed from it. Tie cells and input ports are let through as well, since a constant is not timed and the wire of an input port starts outside the block, but in the routed block every one of them is annotated. The unannotated drivers are the 12 dummy loads that clock tree synthesis adds (clkload0 to clkload11, whose outputs are not connected) and the unused SN outputs of 6 half adders. A slew or capacitance past the Liberty limit fails the bench rather than being judged as a row, because the delay of such an arc is extrapolated beyond the tables and the slacks are then unsound.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | Worse setup slack of the two corners |
| hold_slack_ns | Worse hold slack of the two corners |
| route_violations | Violations in the detailed router's report, which must equal the last count in its log |
| slew_violations | Max slew violations, the larger count of the two corners |
| cap_violations | Max capacitance violations, the larger count of the two corners |
| unannotated_drivers | Drivers of a load without full parasitics, the larger count of the two corners |
| derate_pct | Smaller of the late and the early derate read back, over both corners, to 0.001 % |
| cpu_s | CPU of the flow and both timing sessions |

slew_violations, cap_violations and unannotated_drivers can only print as 0, because the bench stops otherwise. The log names the count of drivers and what was left out, for example `flow: fast corner 0 unannotated drivers of 1742 (18 drive no load, 0 tie cells and 0 ports left out)`.

A flow that fails, a report that is missing, unfinished or unreadable, an annotation report whose counts differ from the pins it lists or that names a pin that is not a driver, or an infinite slack (no path timed) also stops the bench. The parsers are in python/parade_tap/flow.py and their tests in tests/test_flow.py.

## Results

These figures are from `signoff sim signoff/parade_tap.toml flow -j 1` with NUM_CORES=1 on the RTL of commit 074d0bb with the timing step above (run folder /tmp/pt22/flow/final_clean). Two threads give the same figures (/tmp/pt22/flow/alone_clean_2). The routed block is the same as that of commit 074d0bb, whose bench timed it on pin loads alone, because the flow settings and the RTL are unchanged and the steps left out come after detailed routing. The difference between the two records is therefore the parasitics alone.

The RTL with the rail flags counted after lock (924 cells from Yosys in place of 919) was routed in run CI 2ecae46 (`.ci/run` on a clean clone of 2ecae46): setup 0.4443 ns and hold 0.0644 ns at the slow corner, setup 0.4740 ns and hold 0.0185 ns at the fast corner, 0 of 1753 drivers unannotated (13 drive no load), no slew, capacitance or route violations. With the planted fault the same run gave -0.0083 ns of hold slack at the fast corner and +0.0272 ns at the slow corner, with 0 of 1649 drivers unannotated, so the fault is caught by 8.3 ps there. The README's results table holds the figures of that run.

| Corner | Setup slack | Hold slack | Derate read back | Unannotated drivers | Slew, capacitance violations |
|---|---|---|---|---|---|
| slow (SS, 0.63 V, 100 °C) | 0.4445 ns | 0.0644 ns | 5.000 % | 0 of 1742 | 0, 0 |
| fast (FF, 0.77 V, 25 °C) | 0.4740 ns | 0.0193 ns | 5.000 % | 0 of 1742 | 0, 0 |

| Figure | Value | Limit |
|---|---|---|
| flow.setup_slack_ns | 0.4445 | at least 0 |
| flow.hold_slack_ns | 0.0193 | at least 0 |
| flow.route_violations | 0 | at most 0 |
| flow.slew_violations | 0 | the bench stops otherwise |
| flow.cap_violations | 0 | the bench stops otherwise |
| flow.unannotated_drivers | 0 | the bench stops otherwise |
| flow.derate_pct | 5.000 | at least 5 |

Timed on pin loads alone, the same block had read 0.4453 ns of setup slack and 0.0132 ns of hold slack (0.0514 ns at the slow corner). The worst setup slack is that of the 500 ps bound on the asynchronous inputs (mon to its first synchroniser flop). In the clock's own group the worst setup path starts at reg_addr, behind its 500 ps input delay, and has 1.11 ns of slack at the slow corner. The worst hold path is the enable feedback of monitor_before[0] onto its own input at the fast corner. The flow inserts 162 hold buffers, more than half of them on the register interface inputs, whose minimum input delay is 0 ps. The block has 1214 cells after synthesis and 204 µm² of cell area at 37 % utilisation. The detailed router takes four iterations (258, 8, 5 and 0 violations).

## Planted fault

tests/faults/flow_fast_corner_slow_liberty.patch sets FAST_LIB_FILES to the slow Liberty, as the line above it. The flow then repairs hold at the slow corner only and inserts 76 hold buffers in place of 162. With the patch, the bench gives a hold slack of -0.0051 ns at the fast corner (from reg_addr[1] to the read data register reg_rdata[6]) and +0.0276 ns at the slow corner, so hold_slack fails, while setup (0.4443 ns), routing (0 violations), slew and capacitance (0 violations), annotation (0 of 1653 drivers) and the derate (5.000 %) still pass (run folder /tmp/pt22/flow/final_fault). On pin loads alone the same block had read -0.0121 ns. The fault is therefore caught by 5 ps only, so check it again after any change of the RTL, the register interface or its constraints.

## Hold margin

The flow repairs hold to HOLD_SLACK_MARGIN (20 ps) beyond the SDC's hold uncertainty, on its own estimate of the wiring. The annotated timing of the clean block gives 19.3 ps at the fast corner, so the flow's estimate and the extracted wiring now agree within 1 ps. The margin stays at 20 ps. A smaller margin would widen the planted fault's miss, but only by thinning the hold margin of the design itself, which is not done to catch a fault. A larger margin would shrink the fault's miss, because the repair at the slow corner then also lifts the fast corner's hold slack, and a few picoseconds more could hide the fault altogether.

## CPU

A run of the bench takes about 5 core-minutes, and the sign-off runs it twice (clean and with the planted fault). The detailed router takes 170 to 220 s of it, the other steps of the flow about 90 to 100 s, of which about 4 s in every step goes to loading the block and the Liberty of both corners, and the two timing sessions with make and the flow's own scripts about 25 s. The CPU of the same run moves by up to a tenth with the load of the host, so the figures below compare runs made side by side.

| Run (side by side, one thread each) | Before | After |
|---|---|---|
| Clean | 337 s | 306 s |
| Planted fault | 314 s | 299 s |

The difference comes from the steps that are no longer run (filler insertion, density fill and the final report, 15 to 22 s of CPU a run) and from the host. The two extra files that each timing session writes and reads cost no measurable CPU.

The number of threads does not change the CPU. With the same code and flow, one thread took 348 s and two threads 339 s (run one after the other), and the detailed router took 194 s with one thread and 196 s with two in earlier runs. Two threads remain the default because they shorten the wall time from about 5.8 to 3.9 minutes.

These settings were tried and not kept, because the detailed router took no less CPU:

| Setting | First pass | Second pass |
|---|---|---|
| As kept (padding 4 and 2, utilisation 30 %, density 0.60, M2 to M7) | 258 violations, 83 to 85 s | 8 violations, 73 to 81 s |
| Padding 6 and 3 | 273 violations, 69 s | 13 violations, 87 s |
| Utilisation 20 %, density 0.45 | 163 violations, 94 s | not run to the end |
| Routing up to M5 | 204 violations, 79 s | 6 violations, 90 s |
| Routing up to M6 | 223 violations, 75 s | 21 violations, 91 s |
| SKIP_REPORT_METRICS = 1 | no change in any step | |

The router stops early only when a pass leaves no violation, and on asap7 the first pass of this block leaves 160 to 270 whatever the placement. The second pass then rips up and reroutes every net, so the two full passes (about 160 s) set the floor of the flow's CPU.

