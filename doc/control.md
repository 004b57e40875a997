# Control logic

pt_ctrl (rtl/pt_ctrl.sv) is the control logic of the IP. It is synthesisable SystemVerilog clocked by CLKDIV, and it presets the line, searches for a band, detects lock and loss of lock, holds a small register block and runs the monitor sweep. Every count it uses comes from the control table model/control.toml, which the model and the loop bench read too. The package rtl/pt_ctrl_pkg.sv is generated from that table, so after you change the table you must run:

    python3 tools/ctrl_pkg.py

A test fails while the committed package differs from the table.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | CLKDIV |
| rst_n | in | 1 | Reset pin, asynchronous, active low |
| ckloss | in | 1 | CKLOSS, resets the sequencer while high |
| hl | in | 3 | Harmonic samplers, hl[0] on P2, hl[1] on P4, hl[2] on P6 |
| railhi | in | 1 | VCTRL above the RAILHI threshold |
| railsr | in | 1 | VCTRL below the search threshold VDD - Δ_SR |
| raillo | in | 1 | VREG below the RAILLO threshold |
| alive | in | 1 | Restored P8 (FB) divided by 64 |
| mon | in | 1 | Monitor sampler |
| band | out | 2 | Band of the line |
| icp | out | 2 | Pump current code |
| preset | out | 1 | Holds VCTRL at its preset value |
| pden | out | 1 | Enables the PFD |
| even, odd | out | 4 each | One-hot mux selects of the lane |
| weight | out | 16 | Thermometer weight of the lane |
| lock | out | 1 | Lock detected |
| lol | out | 1 | Sticky loss of lock, as in the STATUS register |
| cal_fail | out | 1 | Calibration failed, logic parked |
| reg_sel, reg_write, reg_addr, reg_wdata, reg_rdata | in, in, in, in, out | 1, 1, 4, 8, 8 | Register interface (doc/registers.md) |

Every output is driven from a flip-flop, so no output glitches when the state changes, and every output follows the decision that causes it by one cycle.

## Synchronisers

Every flag input enters through a two-flop synchroniser clocked by CLKDIV, so the logic acts on a flag two cycles after the first flip-flop takes it. The flags come from these samplers:

| Flag | Made by | Clock of its decision |
|---|---|---|
| mon | monitor sampler (pt_sampler_n) | CKOUT, at the input rate |
| hl | harmonic samplers | an edge derived from restored P0 |
| alive | two pt_div8 on FB | FB/64 |
| railhi, railsr | pt_sampler_n | CLKDIV, deciding about 28 ps (tt) after the rising edge |
| raillo | pt_sampler | CLKDIV, deciding after the falling edge |

MON, HL and ALIVE have no relation to CLKDIV. RAILHI and RAILSR are clocked by CLKDIV, but pt_sampler_n evaluates while its clock is high, so its latched output changes just after the same rising edge on which pt_ctrl samples it. Whether that change lands inside the setup and hold window depends on the clock tree of the synthesised logic, so neither flag has a safe margin. pt_sampler evaluates while its clock is low, so RAILLO settles half a cycle ahead of the sampling edge and would be safe alone. It is synchronised as well, because the lock check combines RAILLO with RAILHI, HL and ALIVE, and every flag must reach the check from the same cycle.

The three bits of hl are synchronised separately. When HL changes, the check can see a mixed value for one cycle, which costs one bad or one good check. On its own it never causes a loss of lock or a LOCK, because either needs several checks in a row.

## Resets

Both resets are asserted asynchronously and released through two flip-flops, so that the logic leaves reset on a clean clock edge. rst_n resets everything. CKLOSS resets the sequencer, the synchronisers, the monitor sweep and the outputs, which clears LOCK at once and starts a fresh power-up sequence when the clock returns. CKLOSS keeps the register file and the sticky LOL bit with its output, so the settings you wrote survive an input outage, and a loss of lock before the outage stays visible until you read STATUS. The registers take writes from the third cycle after rst_n rises.

## Start-up and band search

The sequencer has four states, which STATUS reports.

| State | Code | PRESET | PDEN | What happens |
|---|---|---|---|---|
| PRESETTING | 0 | 1 | 0 | VCTRL is held at its preset value |
| SEARCHING | 1 | 0 | 1 | The loop settles in the band under test |
| TRACKING | 2 | 0 | 1 | One lock check a cycle |
| FAILED | 3 | 0 | 0 | CAL_FAIL set, band 0, parked until reset |

PRESET, PDEN and CAL_FAIL are decoded from the state and registered, so exactly one of them is high in every cycle.

After a reset the logic presets for preset_cycles_power_up cycles (T_PRE), long enough for the bias and the pump's replica loop to settle. During this first preset BAND follows the START_BAND register, which is 0 unless you write it. The search then lets the loop run for search_cycles cycles and reads the flags once:

- RAILHI in band 0 sets CAL_FAIL, because the input is faster than the shortest line.
- RAILHI in a higher band restarts the search in band 0, as a loss of lock does.
- The band's search flag (RAILSR in bands 0 to 2, RAILLO in band 3) steps the band up after a preset of preset_cycles_band_step cycles. In band 3 it sets CAL_FAIL instead.
- Otherwise the band is accepted and the logic starts tracking.

Once a band is accepted, RAILSR is no longer read, so a VCTRL that settles near the search threshold cannot unsettle a locked loop.

## Lock and loss of lock

In TRACKING the logic makes one check a cycle. A check is good when HL reads 001 (P2 P4 P6, which is hl = 3'b100), RAILLO and RAILHI are both low, and ALIVE has changed within the last alive_window cycles. LOCK is asserted after lock_checks good checks in a row and stays high until a loss of lock. ALIVE is checked because a dead line leaves HL at a stale 001. It divides FB, not REF, because a line that stops past P0 (a stage that needs more than its share of the period, as at ss_cold above about 3.1 GHz in bands 1 to 3) keeps REF running while the harmonic samplers hold the 001 they read in band 0 during the preset (doc/failures/model-lock-on-stopped-line.md).

A loss of lock is lol_checks bad checks in a row. It clears LOCK, sets the sticky LOL bit and restarts the search in band 0 after a short preset. LOL stays set through later locks and through CKLOSS until you read STATUS (doc/registers.md). The search starts again in band 0, not in the band that lost lock, because a restart in a band whose preset delay lies between T and 2T would lock at 2T again.

## Calibration failure

The logic enters FAILED, which sets CAL_FAIL and parks in band 0 with PRESET and PDEN low, in these cases:

- RAILHI in band 0, at the end of a search or in lol_checks checks in a row once the band is accepted.
- RAILLO in band 3, at the end of a search or in lol_checks checks in a row once the band is accepted.
- lol_restarts_to_fail losses of lock in a row with no LOCK between them.

Only rst_n or CKLOSS leaves the FAILED state.

### Rail flags after lock

Once a band is accepted, a rail flag is judged on the loss-of-lock count. Every check with RAILHI or RAILLO is a bad check. When a run of bad checks reaches lol_checks, the logic enters FAILED if the band's fail rail (RAILHI in band 0, RAILLO in band 3) was raised in every check of the run, and otherwise it restarts the search as for any loss of lock. RAILHI in bands 1 to 3 therefore restarts the search only after lol_checks checks in a row, and a run that mixes RAILLO and RAILHI in band 3 is a loss of lock. LOCK holds through shorter runs. A held flag reaches the outputs in the third cycle after its lol_checks-th check (two synchroniser stages and the registered outputs), and a single sample at a ripple peak no longer parks a working part.

The count is lol_checks and has no entry of its own in the control table, for two reasons:

- A rail flag makes the check bad, so a held flag reaches lol_checks bad checks in the same cycle as it reaches the rail count, and the rule only decides between FAILED and a restart. A longer rail count would never be reached, because the loss of lock would come first. A shorter one would bring back part of the hazard that the count removes.
- The specification's ripple is a 100 MHz sine. A part whose mean level lies on the safe side of a threshold sees its flag for less than half of each 10 ns period, which is at most two checks at a CLKDIV of 300 to 400 MHz, so the four checks of the reset value filter it.

A flag that stays for lol_checks checks still parks the part, as it must when the lock point has left the window. The LOL_CHECKS register sets both counts.

The search keeps its single reading of the flags at the end of its window, so a ripple peak at that reading can still reject band 3 with CAL_FAIL or restart the search on RAILHI.

## Search threshold

RAILSR compares VCTRL with VREFSR = VDD - Δ_SR from pt_ladder, where Δ_SR is 0.267 VDD (187 mV at tt, 177 mV at ss_cold and 196 mV at ff_hot). The threshold keeps the lock point of bands 0 to 2 high in the window, where S = d ln D / dVCTRL is smallest. It must not sit so high that the search rejects a band and moves on to one whose preset delay is already longer than the period, because that band would lock on a harmonic.

The model checks both with `model.search.delta_sr_range` over 81 input frequencies from 2.4 to 3.2 GHz. A band below 3 counts as possibly rejected when its lock VCTRL lies less than 3 sigma of comparator offset (20 mV) plus the VCTRL ripple of a locked period above VREFSR. The least Δ_SR is the smallest at which no band that the search can reach starts long. The greatest keeps VREFSR that margin above the bottom of the window of bands 0 to 2 (VREG at VREFLO). The model bench prints both.

| Corner | Least Δ_SR | Greatest Δ_SR | In use |
|---|---|---|---|
| tt | 142 mV (0.203 VDD) | 281 mV | 187 mV |
| ss_cold | 160 mV (0.241 VDD) | 284 mV | 177 mV |
| ff_hot | 0 | 335 mV | 196 mV |

ss_cold sets the least value. There band 1 starts longer than the period above about 2.6 GHz, so band 0 must be accepted there. At tt the same holds for band 3 above about 3.05 GHz, where band 2 or band 1 must be accepted. At ff_hot the line is fast enough that bands 0 to 2 lock below any threshold in use and band 3 takes the whole range. The band rule of the architecture (the VCTRL step from VDD to the point where the band below has the next band's preset delay, plus offset and ripple) gives 176, 157 and 211 mV. The model bench prints it too, and at ff_hot it applies to delays outside the input range.

The table below gives the band that the search accepts, with the settled lock VCTRL and VREG, from `signoff sim signoff/parade_tap.toml model --corner CORNER --out /tmp/pt/corners/m3_CORNER -j 1`. Each figure comes from the model fitted to the schematic block decks in that run, with the band curves moved to the settled VREG (doc/model.md). The bandwidth is the model's, at the ICP code of the band.

| Input | tt band, VCTRL, VREG | ss_cold band, VCTRL, VREG | ff_hot band, VCTRL, VREG |
|---|---|---|---|
| 2.4 GHz | 2, 0.528 V, 0.318 V | 0, 0.515 V, 0.302 V | 3, 0.417 V, 0.258 V |
| 2.5 GHz | 2, 0.536 V, 0.323 V | 0, 0.521 V, 0.305 V | 3, 0.426 V, 0.264 V |
| 2.6 GHz | 2, 0.544 V, 0.328 V | 0, 0.527 V, 0.308 V | 3, 0.435 V, 0.269 V |
| 2.7 GHz | 2, 0.552 V, 0.333 V | 0, 0.532 V, 0.311 V | 3, 0.443 V, 0.274 V |
| 2.8 GHz | 2, 0.560 V, 0.338 V | 0, 0.538 V, 0.314 V | 3, 0.452 V, 0.280 V |
| 2.9 GHz | 2, 0.568 V, 0.343 V | 0, 0.544 V, 0.317 V | 3, 0.460 V, 0.285 V |
| 3.0 GHz | 1, 0.518 V, 0.310 V | 0, 0.549 V, 0.320 V | 3, 0.468 V, 0.290 V |
| 3.1 GHz | 1, 0.524 V, 0.314 V | 0, 0.555 V, 0.323 V | 3, 0.476 V, 0.295 V |
| 3.2 GHz | 1, 0.531 V, 0.318 V | 0, 0.561 V, 0.326 V | 3, 0.484 V, 0.301 V |

Note that at tt the lock points of band 1 above 3.0 GHz and of band 2 at 2.4 GHz lie within the comparator offset of VREFSR, so a built part can take the neighbouring band there. Every band has the same ICP code, so that choice does not change the pump code.

## Pump current

ICP takes icp_by_band for the band in use, code 2 in every band. The pump's sink units follow a tracking reference on VCTRL in pt_cp, on a floor from VBP, so the current of a code rises with the lock point: at code 2 it is 78 and 79 µA at the tt lock points of 2.4 and 3.2 GHz, 51 and 65 µA at ss_cold and 61 and 96 µA at ff_hot (pump deck). Because S at the lock point falls as the lock point rises through a band, the loop bandwidth of one band moves far less over the input range than with a fixed current, and every corner stays inside 60 to 120 MHz on one code (the model's figures and the transistor loop's are in the README's results table). The codes 0 to 3 give 14, 17, 19 and 22 units of the tracking bias, so ICP remains a trim of about 1.15 times a step. You can override ICP and BAND through their registers. The band override only drives the output, so the sequencer keeps its own band and carries on with it when you release the override.

## Monitor sweep

You start a sweep by writing 1 to bit 0 of MON_CTRL. The sweep steps the lane code from MON_FIRST over MON_COUNT codes, wrapping from 127 to 0. At each code it counts the ones of MON over monitor_samples cycles, taken at the CLKDIV edges from monitor_settle_cycles to monitor_settle_cycles + monitor_samples - 1 after the lane outputs change (the 4th to the 19th), so the interpolator and the monitor sampler have monitor_settle_cycles cycles to settle. Because of the synchroniser the count ends two cycles after its last sample, and each code is held for monitor_settle_cycles + 2 + monitor_samples cycles (22). The first code whose count is at least half, after a code whose count was below half, is the crossing, where the interpolator edge meets the input's rising edge. The sweep then stops with DONE and FOUND set, MON_CODE holds the crossing code, and MON_ONES and MON_BELOW hold the counts of the crossing code and of the code before it. A sweep that reaches its last code without a crossing ends with DONE set and FOUND clear, and MON_ONES and MON_BELOW then hold the counts of its last two codes.

While the sweep runs, the lane outputs follow the sweep code. Otherwise they follow the LANE register. The sweep is meaningful only while the loop is locked, but the logic does not enforce this.

## Lane decoder

pt_lane_dec (rtl/pt_lane_dec.sv) turns the 7-bit lane code into EVEN, ODD and WEIGHT as the lane code table in doc/blocks.md gives them. The interp and monitor benches take their vectors from this decoder.

## Verification

| Check | Command | What it covers |
|---|---|---|
| Synthesis | `tools/rtl_synth.sh` | Yosys synthesis of pt_ctrl with `check -assert`, fails on any latch |
| Reset | `signoff sim signoff/parade_tap.toml reset --corner tt` | Every output bit is known in reset, after release, in normal running, under CKLOSS and after it, in Icarus |
| Logic | `signoff sim signoff/parade_tap.toml logic --corner tt` | pt_ctrl around the loop model fitted at tt, in the cases below |

The logic bench fits the model from the block decks, closes pt_ctrl around it under cocotb, and prints the number of failed checks (`failures`) and of cases run (`cases`). Each case starts from reset.

| Case | What must happen |
|---|---|
| lock_2g4, lock_3g2 | PRESET lasts T_PRE cycles, then LOCK in the band that the model's search accepts, with the line delay within 5 % of T, held for 64 cycles, no LOL |
| harmonic_start | START_BAND set to a band whose preset delay lies between T and 2T, at an input from 2.4 to 3.2 GHz. LOL is set, the search returns to band 0 and locks at one period, and reading STATUS clears LOL |
| restart_band | START_BAND set to 3 at an input that band 3 can lock. After lock, P0 stops until LOL, and the search must restart in band 0 and lock in the band that the model's search accepts |
| dead_tail | After lock, VCTRL is dropped until the last taps stop. The loop must lock again at one period |
| dead_line | After lock, P0 stops while CLKDIV runs. LOCK must fall within alive_window + lol_checks + 4 cycles with LOL set, and the loop must lock again |
| outage | After lock, CKIN stops and CKLOSS rises. LOCK clears at once, and after the clock returns the logic presets for T_PRE and locks again |
| below_range | Input at 0.75 times the slowest line's frequency. CAL_FAIL and never LOCK |
| above_range | Input at 1.25 times the fastest line's frequency. CAL_FAIL and never LOCK |
| railsr_flicker | Lock point on the search threshold with RAILSR random every cycle. LOCK holds for 300 cycles |
| registers | Reset values, write and read of every field, both overrides, and all 128 lane codes against the lane code table |
| monitor | After lock, a sweep across the crossing reports the code that the model puts there (within one code), and a sweep away from it finds none |
| rate_change | Input steps from 2.4 to 3.2 GHz while locked. The loop must lock again at one period |
| raillo_flicker | RAILLO random every cycle from reset at 2.4 GHz, which must end in CAL_FAIL without LOCK after a LOL. Then lock in band 3 (START_BAND set to 3 where the search does not end there) and RAILLO random every cycle from lock (seed 17). CAL_FAIL must come in the third cycle after the first lol_checks drawn highs in a row, with LOCK held, no LOL and no preset before it. Both halves must end parked, with STATUS reading state 3 and CAL_FAIL |
| raillo_band3 | Lock in band 3. RAILLO and RAILHI raised in random bursts of 1 to lol_checks - 1 checks with 1 to 6 clear checks between them, for 160 cycles (seed 21). LOCK holds in band 3 with no LOL, CAL_FAIL or preset. RAILLO then held must give CAL_FAIL, band 0 and LOCK low with no LOL in the third cycle after its lol_checks-th check, and the logic must stay parked |
| railhi_band0 | The same with RAILHI in band 0 (seed 22), at an input above the range where the search from band 0 ends in band 0 at tt |
| railhi_restart | Lock in band 1, band 2 and twice in band 3, each from reset, with RAILHI in bursts as above (seeds 23 to 26). LOCK holds. Then RAILHI held in bands 1 and 2, and in band 3 the runs RAILLO RAILLO RAILLO RAILHI and RAILHI RAILLO RAILLO RAILLO with the last flag held, must give LOL, PRESET and band 0 without CAL_FAIL in the third cycle after the lol_checks-th check, and the loop must lock again at one period in the band that the model's search accepts |
| hl_flicker | After lock at 2.4 GHz, HL[1] (P4) is inverted in random bursts of 1 to lol_checks - 1 cycles with 1 to 6 good cycles between them, for 300 cycles. LOCK holds with no LOL. A burst of exactly lol_checks cycles must then clear LOCK and set LOL within lol_checks + 4 cycles, and the loop must lock again |
| outage_lol | After lock at 3.2 GHz, P0 stops until LOL and the loop locks again with STATUS unread. CKIN then stops and CKLOSS rises. LOL must stay high through the outage and the new lock, STATUS must show it once, and the read must clear it |
| monitor_noise | After lock at 3.2 GHz, MON is drawn high with a Gaussian probability around the model's crossing code c0 (50 % at c0 - 0.5, sigma 1.5 codes, seed 5), and it follows the lane code only from the 4th CLKDIV edge after the lane outputs change. Eight sweeps from c0 - 6 over 12 codes must each hold every code for 22 cycles and report the FOUND, MON_CODE, MON_ONES and MON_BELOW that the sweep rule gives from the MON the bench drove. The draws must also give another result under each of four wrong rules (8 samples, a count above half, a count a cycle early, a count a cycle late) |

In every cycle of every case, exactly one of PRESET, PDEN and CAL_FAIL must be high, and LOCK and CAL_FAIL must never be high together.

The rail cases lock in a given band at the first input, from 2.4 to 3.2 GHz in steps of 0.1 GHz and then to 6.0 GHz in steps of 0.2 GHz, at which the model's lock point lies 20 mV (three sigma of comparator offset, as the model's search takes it) inside the band's window, between VREFSR (VREFLO in band 3) and VREFHI. A search from band 0 that ends in the band is taken first, and START_BAND otherwise. At tt this gives band 0 at 4.6 GHz, band 1 at 3.2 GHz, band 2 at 2.4 GHz and band 3 at 2.4 GHz through START_BAND. The bench raises a flag on top of the model's own, and it judges each decision on the flags that it actually drove.

Each new case was run once on a copy of the RTL with the fault that it guards, through `simulate` in benches/cocotb/simulate.py with the model fitted at tt. Every copy failed as listed, and none is kept.

| Fault on the copy | Case that failed |
|---|---|
| The sweep counts 8 samples in place of 16 | monitor_noise (codes held 14 cycles, counts short) |
| The count compares with 4 in place of 8 | monitor_noise (seven of the eight sweeps reported a crossing below the one the drawn MON gives) |
| The count must exceed half | monitor_noise (two sweeps found no crossing) |
| The sweep does not wait for the synchroniser | monitor_noise (codes held 20 cycles, counts differ) |
| A good check does not clear the bad-check count | hl_flicker (LOCK fell with bursts under lol_checks) |
| A loss of lock needs lol_checks + 1 bad checks | hl_flicker (no LOL after the burst) |
| LOL reset by CKLOSS | outage_lol |
| CAL_FAIL from a separate flip-flop, set only at the end of a search | raillo_flicker and above_range (PRESET, PDEN and CAL_FAIL all low) |
| The rail rules after lock act on one check, as before the count | raillo_flicker (CAL_FAIL in cycle 183, before four RAILLO checks in a row), raillo_band3 and railhi_band0 (CAL_FAIL under bursts of 1 to 3 checks), railhi_restart (LOL under RAILHI bursts in band 1) |
| The fail rail needs lol_checks + 1 checks | raillo_flicker, raillo_band3 and railhi_band0 (LOL and a restart in place of CAL_FAIL, in the expected cycle) |
| The fail rail needs lol_checks - 1 checks | raillo_flicker (CAL_FAIL in cycle 193, expected 194), raillo_band3 and railhi_band0 (CAL_FAIL under bursts), railhi_restart (CAL_FAIL a cycle early for RAILLO RAILLO RAILLO RAILHI in band 3) |
| No rail rule for RAILLO in band 3 after lock | raillo_flicker and raillo_band3 (LOL and a restart in place of CAL_FAIL) |
| FAILED when the last check of the run raises the fail rail | railhi_restart (CAL_FAIL for RAILHI RAILLO RAILLO RAILLO in band 3) |
| FAILED when the checks before the last raise the fail rail | railhi_restart (CAL_FAIL for RAILLO RAILLO RAILLO RAILHI in band 3) |
| RAILHI counted as a fail rail in band 3 | railhi_restart (CAL_FAIL for RAILLO RAILLO RAILLO RAILHI in band 3) |
| RAILHI restarts the search at once, the fail rails counted | raillo_band3, railhi_band0 and railhi_restart (LOL under RAILHI bursts) |

The monitor case with the exact MON of the model passed on the first three of these copies. The rail copies were made from the RTL with the rail counts and run with the 20 cases. On the RTL before the rail counts, with its band-3 RAILLO rule after lock removed, the earlier raillo_flicker passed, because it flickered RAILLO from reset and checked only that the logic parked without LOCK, which the search's reading of RAILLO and the restarts after a loss of lock still gave. Its band-3 half therefore flickers RAILLO from lock and judges the cycle and the absence of LOL.

With the rail counts, `signoff sim signoff/parade_tap.toml logic -j 1 --out /tmp/pt22/logic/logic_new` printed `failures = 0` and `cases = 20` with 112 s of CPU, of which the model fit took 104 s, and the cases ran in 8 s of wall time. The same command on an export of the commit before them printed `failures = 0` and `cases = 17` with 116 s (run /tmp/pt22/logic/logic_base, cases 6 s), and the cases alone took 9.9 s of CPU against 7.4 s with the same fitted model. With tests/faults/logic_search_same_band.patch applied to a copy, the logic bench printed `failures = 5` (harmonic_start, restart_band and railhi_restart, run /tmp/pt22/logic/logic_fault). The reset bench printed `unknown_outputs = 0` (run /tmp/pt22/logic/reset_new). It is an RTL simulation, so neither the model nor the schematic is involved. Yosys maps pt_ctrl to 924 generic cells with no latch (`tools/rtl_synth.sh`, same RTL), against 919 before the rail counts.

## Start cases

The model bench runs its start cases through the same harness with `run_start_cases` in benches/cocotb/simulate.py. Each case starts from reset with its own input frequency, start VCTRL, delay of PDEN after a REF edge, and optional rate change, and it may write BAND_OVR or START_BAND in cycles 3 and 4 to force a band or the first band of the search. It returns the lock time from reset, the final band, whether LOCK was ever high with the line at 1.5 T or more or stopped, CAL_FAIL, and a signature of its model trajectory from the first PDEN cycle. Cases with equal signatures count once in model.start_cases (doc/model.md).
