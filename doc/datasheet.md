# parade-tap datasheet

parade-tap is a delay-locked loop that turns a 2.4 to 3.2 GHz clock into eight phases 45° apart on ASAP7 at 0.7 V. The line runs from VREG, the source of an nmos_slvt follower whose gate is the loop capacitor, and a two-bit switched load on every stage sets the band. This page gives the design as it stands and the figures measured on it. Every figure is from the schematic (transistor netlists with estimated wire loads) and names its run. Nothing here is from an extracted layout, because no layout of the analog blocks is drawn on this kit.

## Operation

After reset the control logic pt_ctrl holds PRESET for 64 CLKDIV cycles (T_PRE), so that the bias and the pump's replica loop settle, with the band at 0 (the shortest delay). PRESET holds VCTRL near VH through a divider, which keeps the replica loop inside its compliance. The logic then enables the phase detector, which arms on the first FB edge, and the pump lengthens the line until P8 lines up with the next P0. After 32 cycles the logic reads the flags. In bands 0 to 2 the band steps up when RAILSR reports VCTRL below the search threshold VDD - Δ_SR, so that the lock point sits high in the window. In band 3 RAILLO ends the search with CAL_FAIL. Once a band is accepted only RAILLO, RAILHI, HL and ALIVE are checked, and 16 good checks in a row assert LOCK. Once locked, a rail flag is a bad check like any other, so RAILLO in band 3 or RAILHI in band 0 sets CAL_FAIL, and RAILHI in bands 1 to 3 restarts the search, only after 4 flagged checks in a row (LOL_CHECKS). The sequence, the registers and the rules are in doc/control.md and doc/registers.md, and every count is in the control table model/control.toml.

The band is not revisited while locked. A temperature change after lock that takes the lock point out of the band's window ends in a loss of lock and a new search. The drift that a band holds is not characterised.

| Quantity | Value |
|---|---|
| VREG_LO | 0.25 V |
| Search threshold on VCTRL (VREFSR) | VDD - Δ_SR with Δ_SR = 0.267 VDD, 0.513 V at VDD = 0.70 V, ratiometric |
| VCTRL window | VL (VREG at VREG_LO) to VH = VDD - 60 mV |
| RAILLO threshold (VREFLO) | 0.23 V at VDD = 0.70 V, ratiometric |
| RAILHI threshold (VREFHI) | VDD - 40 mV |
| T_PRE | 64 CLKDIV cycles |
| C_loop | 1 pF × cspread |
| I_cp for ICP = 0 to 3 | 14, 17, 19 and 22 units of the tracking bias, which rises with VCTRL (code 2 is 78 µA at tt and 0.54 V) |
| ICP after reset | 2 in every band |
| Follower | nmos_slvt, 192 fins |
| VREG decoupling | 1 pF × cspread |
| Pump replica | a full copy of the main source and sink, 56 µA |
| Rail sampler input filter (RAILHI, RAILSR) | 1 MΩ × rspread and 10 fF × cspread, 10 ns |

The sink units of the pump and of its replica are biased from a tracking reference in pt_cp, a degenerated nmos_sram device whose gate is VCTRL, on a floor of about a sixth of its current from VBP. The pump current therefore falls with the lock point as the input rate falls within a band, where S rises, and the floor keeps the loop moving near VL. The pump deck of the model fit measures the currents of every code along VCTRL at each corner.

## Ports

The IP is pt_dll (the analog part, spice/pt_dll.sp) with pt_ctrl (the logic, rtl/pt_ctrl.sv) beside it. The ports that leave the IP are listed below. The nets between the two parts (BAND, ICP, PRESET, PDEN, the lane code, the sampler and comparator flags, ALIVE, MON and CKLOSS) are described in doc/blocks.md and doc/control.md.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| CKIN | in | 1 | 2.4 to 3.2 GHz CMOS clock |
| PH, NH | out | 8 each | Tap lines of P0 to P7 and their complements, VREG swing, characterised with one lane's pt_interp and 1 fF of wire on each line; further lanes were not simulated |
| CKOUT | out | 1 | Lane 0 interpolated clock, VDD swing |
| CLKDIV | out | 1 | CK divided by 8, the clock of pt_ctrl and of the register interface |
| rst_n | in | 1 | Asynchronous reset of pt_ctrl, active low |
| lock | out | 1 | Lock detected |
| lol | out | 1 | Sticky loss of lock, as in the STATUS register |
| cal_fail | out | 1 | Band search failed, logic parked in band 0 |
| reg_sel, reg_write | in | 1 each | Register access strobes, CLKDIV domain |
| reg_addr | in | 4 | Register address |
| reg_wdata | in | 8 | Write data |
| reg_rdata | out | 8 | Read data, valid from the cycle after a read |
| VDD, VSS | supply | | 0.665 to 0.735 V |

## Registers

The registers sit on a plain synchronous interface clocked by CLKDIV. doc/registers.md gives every bit, the access rules and the behaviour of LOL and the overrides.

| Address | Name | Reset | Use |
|---|---|---|---|
| 0x0 | BAND_OVR | 0 | Drive the band from bits 1:0 while bit 7 is set |
| 0x1 | ICP_OVR | 0 | Drive the pump code from bits 1:0 while bit 7 is set |
| 0x2 | SEARCH | 32 | Cycles the loop settles before the search reads the flags |
| 0x3 | LOCK_CHECKS | 16 | Good checks in a row that assert lock |
| 0x4 | LOL_CHECKS | 4 | Bad checks in a row that cause a loss of lock, and flagged rail checks in a row that set CAL_FAIL after the band is accepted |
| 0x5 | START_BAND | 0 | Band of the first search after a reset |
| 0x6 | LANE | 0 | Lane code while no sweep runs |
| 0x7 | STATUS | 0 | State, band, CAL_FAIL, LOL (sticky, cleared by a read) and LOCK |
| 0x8 | MON_CTRL | 0 | Starts a monitor sweep, and shows BUSY, DONE and FOUND |
| 0x9 | MON_FIRST | 0 | First code of the sweep |
| 0xA | MON_COUNT | 128 | Codes to sweep |
| 0xB | MON_CODE | 0 | Crossing code of the last sweep that found one |
| 0xC, 0xD | MON_ONES, MON_BELOW | 0 | Ones counted at the crossing code and at the code before it |

## Figures

Every row of the specification and of the project's own configuration is listed below with its worst figure over the corners and input frequencies at which it is judged. The figures at each point are in the README's results table, and signoff/pending gives the reason for each row that is missed.

<!-- rows: begin -->
Worst figure of every row in run CI def897e, written by tools/results_table.py from that run's spec/values.csv. The margin is the distance to the limit as a share of the limit, or in the row's unit where the limit is zero, and is negative where the row is missed.

| Row | What it holds | Limit | Worst | At | Margin | Status | From |
|---|---|---|---|---|---|---|---|
| range_low | lowest input frequency covered by the bands (transistors) | at most 2.4 GHz | 2.128 | ff_hot | +11.3 % | met | schematic |
| range_high | highest input frequency covered by the bands (transistors) | at least 3.2 GHz | 4.471 | ss_cold | +39.7 % | met | schematic |
| band_overlap | least overlap of adjacent bands, as a share of the control range | at least 10 % | 6.28 | ff_hot | -37.2 % | missed | schematic |
| lock_typical | closed loop on transistors reaches and holds lock, typical corner | at least 1 | 1 | tt fin_ghz=2.4 | +0.0 % | met | schematic |
| lock_all | closed loop on transistors reaches and holds lock, every corner | at least 1 | 1 | tt fin_ghz=2.4 | +0.0 % | met | schematic |
| static_phase_error | static phase error after lock, untrimmed (transistors, loop run) | at most 5 ps | 1.096 | ff_hot fin_ghz=3.2 | +78.1 % | met | schematic |
| phase_spacing_locked | adjacent-phase spacing error in the locked loop, all eight spacings including P7 to the next P0 | at most 4 ps | 1.335 | ff_hot fin_ghz=3.2 | +66.6 % | met | schematic |
| loop_bandwidth_low | loop bandwidth from the transistor phase-step response | at least 60 MHz | 78.34 | ss_cold fin_ghz=3.2 | +30.6 % | met | schematic |
| loop_bandwidth_high | loop bandwidth from the transistor phase-step response | at most 120 MHz | 104.5 | tt fin_ghz=3.2 | +12.9 % | met | schematic |
| lock_crossed_fast | closed loop on transistors locks with the passive spreads crossed, fast side | at least 1 | 1 | ss_cold cspread=0.8 fin_ghz=2.4 rspread=0.8 | +0.0 % | met | schematic |
| lock_crossed_slow | closed loop on transistors locks with the passive spreads crossed, slow side | at least 1 | 1 | ff_hot cspread=1.2 fin_ghz=3.2 rspread=1.2 | +0.0 % | met | schematic |
| loop_bandwidth_crossed_fast | loop bandwidth with the passive spreads crossed, fast side | at most 120 MHz | 206.7 | ss_cold cspread=0.8 fin_ghz=2.4 rspread=0.8 | -72.2 % | missed | schematic |
| loop_bandwidth_crossed_slow | loop bandwidth with the passive spreads crossed, slow side | at least 60 MHz |  |  |  | no figure |  |
| static_phase_error_seeded | static phase error after lock, untrimmed, worst magnitude over the fixed-seed mismatch run | at most 5 ps | 10.25 | ss_cold fin_ghz=2.4 | -105.0 % | missed | schematic |
| model_agreement | model against transistors on the response to a phase step | at most 20 % | 138.3 | ff_hot fin_ghz=3.2 | -591.5 % | missed | schematic |
| lock_time | lock from reset, band search included, worst start case (model) | at most 2 us | 0.7433 | tt | +62.8 % | met | model fitted to the schematic |
| harmonic_locks | start cases that settle on a harmonic (model) | at most 0 | 0 | tt | +0 | met | model fitted to the schematic |
| start_cases | start cases run by the model: every band code, control preset and input frequency | at least 48 | 73 | ss_cold | +52.1 % | met | model fitted to the schematic |
| model_bandwidth_low | least loop bandwidth over the input range (model) | at least 60 MHz | 67.29 | ss_cold | +12.2 % | met | model fitted to the schematic |
| model_bandwidth_high | greatest loop bandwidth over the input range (model) | at most 120 MHz | 87.77 | tt | +26.9 % | met | model fitted to the schematic |
| model_bandwidth_hot_slow | least loop bandwidth over the input range at ss and 125 C (model) | at least 60 MHz | 30 | ss_cold temp=125 | -50.0 % | missed | model fitted to the schematic |
| model_bandwidth_cold_fast | greatest loop bandwidth over the input range at ff and -40 C (model) | at most 120 MHz | 217.1 | ff_hot temp=-40 | -80.9 % | missed | model fitted to the schematic |
| lock_time_cold_fast | lock from reset, band search included, worst start case at ff and -40 C (model) | at most 2 us |  |  |  | no figure |  |
| ripple_jitter | peak-to-peak jitter added at the 360 degree tap by 20 mV peak to peak of 100 MHz ripple on VDD, control held | at most 5 ps | 2.187 | ss_cold fin_ghz=2.4 | +56.3 % | met | schematic |
| ripple_jitter_stretch | ripple jitter, stretch goal | at most 2.5 ps | 2.187 | ss_cold fin_ghz=2.4 | +12.5 % | stretch aim met | schematic |
| interpolator_inl | interpolator INL over all 128 codes (transistors) | at most 4 ps | 5.592 | ff_hot fin_ghz=2.4 | -39.8 % | missed | schematic |
| monitor_agreement | monitor crossing code against the crossing read from the waveforms | at most 2 codes | 2.68 | ff_hot fin_ghz=3.2 | -34.0 % | missed | schematic |
| monitor_agreement_stretch | monitor agreement, stretch goal | at most 1 codes | 2.68 | ff_hot fin_ghz=3.2 | -168.0 % | stretch aim not met | schematic |
| phase_spacing | adjacent-phase spacing error, untrimmed, worst over the fixed-seed mismatch run | at most 4 ps | 13.58 | ff_hot fin_ghz=2.4 | -239.5 % | missed | schematic |
| spacing_samples | mismatch samples in the spacing run (20 mV / sqrt(fins) threshold offset) | at least 20 | 20 | tt fin_ghz=2.4 | +0.0 % | met | schematic |
| divide_ratio_low | TSPC divider output period in input periods | at least 8 | 8 | tt fin_ghz=2.4 | +0.0 % | met | schematic |
| divide_ratio_high | TSPC divider output period in input periods | at most 8 | 8 | tt fin_ghz=2.4 | +0.0 % | met | schematic |
| power | typical power, analog blocks on transistors and logic from synthesis | at most 3 mW | 0.8572 | tt fin_ghz=3.2 | +71.4 % | met | schematic |
| logic_bench | failed checks in the self-checking logic bench around the model | at most 0 | 0 | tt | +0 | met | RTL with the model fitted to the schematic |
| logic_cases | cases run by the logic bench, one where calibration can't succeed among them | at least 6 | 20 | tt | +233.3 % | met | RTL with the model fitted to the schematic |
| reset_unknowns | outputs unknown after reset in Icarus | at most 0 | 0 | tt | +0 | met | RTL |
| setup_slack | worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 ns | 0.4451 | tt | +0.4451 | met | routed block, RC extraction, kit Liberty |
| hold_slack | worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 ns | 0.0179 | tt | +0.0179 | met | routed block, RC extraction, kit Liberty |
| route_violations | routing violations of the logic | at most 0 | 0 | tt | +0 | met | routed block, RC extraction, kit Liberty |
| flow_derate | on-chip derate applied in the flow's timing | at least 5 | 5 | tt | +0.0 % | met | routed block, RC extraction, kit Liberty |
| model_bandwidth_high_typical | greatest loop bandwidth over the input range at tt (model) | at most 120 MHz | 87.77 | tt | +26.9 % | met | model fitted to the schematic |
| divide_ratio_typical | TSPC divider output period in input periods at tt and 3.2 GHz | at least 8 | 8 | tt fin_ghz=3.2 | +0.0 % | met | schematic |
| startup_recovery | time from the PRESET release until VBN, the replica error and the idle node are back within 1, 2 and 5 mV of their levels 100 ns later (start-up deck) | at most 80 ns | 6.994 | ff_hot | +91.3 % | met | schematic |
| startup_preset | time from VCTRL crossing 0.30 V on a band step's preset until it stays within 10 mV of its final level (start-up deck) | at most 20 ns | 7.285 | ss_cold | +63.6 % | met | schematic |
<!-- rows: end -->

## Block figures

The model bench fits the block decks of benches/blocks at every corner in each sign-off run, and the table below is written from that fit by `python3 tools/block_figures.py RUN --name NAME --doc doc/datasheet.md`.

<!-- block figures: begin -->
Fitted by the model bench in run CI def897e, from the block decks on the schematic; written by tools/block_figures.py from that run's params.json files.

| Block | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pt_bias and pt_cp | settled from the supply ramp (ns) | 28.6 | 41.6 | 24.3 |
| pt_cp | I_up and I_dn for ICP = 0 to 3 at VCTRL 0.52 V (µA) | 51.7/51.9, 62.7/62.8, 70.1/70.0, 81.2/80.8 | 33.2/33.4, 40.4/40.4, 45.1/45.1, 52.2/52.1 | 79.6/79.4, 96.4/96.0, 107.6/107.0, 124.4/123.4 |
| pt_cp | C_loop seen by the pump (pF) | 1.049 | 1.240 | 0.856 |
| pt_cp | largest idle current into VCTRL (nA) | +0.37 | -0.03 | +52.89 |
| pt_cp | VCTRL preset level (V) | 0.634 | 0.603 | 0.666 |
| pt_cp | preset time constant from 0 V and from VDD (ns) | 1.67, 1.57 | 2.40, 2.23 | 1.09, 1.04 |
| pt_pfd with pt_cp | zero-charge offset (ps) | +0.06 | +2.21 | -1.22 |
| pt_pfd with pt_cp | INC and DEC overlap, blind time (ps) | 24.6, 46.6 | 27.3, 51.0 | 23.3, 44.1 |
| pt_reg | regulator pole (MHz) | 961 | 867 | 1114 |
| pt_ladder | VREFLO, VREFSR, VREFHI (V) | 0.230, 0.513, 0.660 | 0.218, 0.488, 0.627 | 0.241, 0.539, 0.693 |
| pt_inbuf and lead-in | input clock edge to P0 (ps) | 147.8 | 122.4 | 142.9 |
| pt_restore and pt_sampler | P0 edge to the P2 sampler decision (ps) | 38.1 | 39.4 | 48.2 |
| pt_interp | P0 edge to CKOUT at code 0 (ps) | 102.2 | 122.6 | 89.3 |
<!-- block figures: end -->

## Tuning

The tuning bench holds VCTRL on a staircase in each band, clocks the line at 2.4 GHz and measures the delay from P0 to P8 at every step, with the real restorer, sampler and interpolator loads on the taps. The window low end VL is the VCTRL at which VREG reaches VREG_LO, and the overlap of two bands is judged over the windows that the band search accepts: bands 0 to 2 from the search threshold VREFSR up to VH, band 3 from VL. A step at which the line passes no settled edge pair on the 2.4 GHz clock, because its delay exceeds the period, is run again with VCTRL held and the follower driving VREG, on a clock whose period is the step's predicted delay, near where the loop would lock there, and the bench prints which band and range it measured that way. VL is the VCTRL at which band 3 reaches VREG_LO, read on its own steps. The follower's V_GS falls by about 22 mV for every factor e of lower clock, so a slow step sits at a higher VREG than the same VCTRL on the 2.4 GHz clock (doc/attempts/band_overlap.md).

The range and overlap figures of every corner are in the README's results table. At ff_hot the line is flat near VH, so band 0 covers most of its accepted window before it reaches band 1's delay at VH, and the overlap misses the 10 % of the specification. The plots are drawn by `python3 tools/plots.py tuning` from the tuning bench's logs in run CI 2ecae46 (schematic). Points measured on a slower clock are drawn hollow, and the dashed lines are the periods of 2.4 and 3.2 GHz.

![Tuning curves at tt](plots/tuning_tt.png)

![Tuning curves at ss_cold](plots/tuning_ss_cold.png)

![Tuning curves at ff_hot](plots/tuning_ff_hot.png)

## Supply ripple

The ripple bench holds VCTRL on C_loop at the lock point with the pump idle, puts 20 mV peak to peak of 100 MHz on VDD, and compares the P8 edges over a 6.5 ns window that holds the ripple's peak and trough with those of a quiet copy of the same deck. It runs at the lock point, and the point at 3.2 GHz also at the lowest lock VREG that the search allows at the corner, and prints the worse of the two; where that lowest lock is the lock point at 2.4 GHz (bounded by the bottom of the input range, as at ss_cold and ff_hot), the 2.4 GHz point runs it and the 3.2 GHz point prints its own lock point's figure. Both lock points come from the band search of python/parade_tap/lockpoint.py, run on the line in the bench's own run. The added jitter of every point is in the README's results table. At tt and 3.2 GHz the lock point's VREG carries 0.431 mV peak to peak of ripple, a VREG/VDD transfer of 0.022 at 100 MHz, and the lowest lock point's 0.396 mV (0.020), as the bench printed them in run CI 2ecae46 (schematic).

## Matching

The spacing bench draws a threshold offset with a sigma of 20 mV / sqrt(nfin) on every device of the regulator, the line, the tap buffers, the restorers, the PFD and the pump, for 20 fixed seeds. Each seed is taken at the VCTRL where its own pump charge a period is zero, so its restorer, PFD and pump offsets set the static error that lands on the wrap spacing P7 to P0. The line was sized for matching in two steps (stage and tap buffer fins doubled with the band loads and the follower, restorer input pair doubled on half its tail current), and the pump's replica became a full copy of its main source and sink, which halved the pump's share of the static error (a device-by-device sum of 10.9 ps sigma down to 5.2 ps at tt and 3.2 GHz, doc/attempts/phase_spacing.md). With every load of pt_dll on the seeded blocks, the worst spacing error misses the 4 ps of the specification at every point (README's results table). The record's analysis puts the limit at about nine times the line's area and four to five times the pump current, which together exceed the 3 mW power row.

## Interpolator and monitor

The interp bench runs pt_interp on the transistor tap lines of the locked line over all 128 codes, taken from the RTL decoder in Icarus, with the monitor sampler on CKOUT, and measures each CKOUT edge against the ideal straight line through code 0. The INL misses the 4 ps of the specification at most points (README's results table), most of it an offset of 1.3 to 5.2 ps between the odd and the even mux, because the two single-ended edges of a tap pair are skewed with a sign that alternates from tap to tap (doc/attempts/interpolator_inl.md).

The monitor bench steps the lane code over a window of 16 codes, from 8 codes below the expected crossing, with the input clock as the sampler's data, and compares the first code with ones against the crossing read from the waveforms. It runs the lowest 9 codes of the window first, and the upper seven only when a crossing or the code above it is not among those 9, because each crossing is the first code of its kind. The transient has no noise, so two decisions a code stand for the 16 samples that pt_ctrl counts, and the bench checks that they agree. It misses the 2 codes of the specification at 3.2 GHz (README's results table), because pt_sampler_n decides 4.5 to 9.1 ps after its clock edge, which is two to three codes of a 3.2 GHz period (doc/failures/monitor-sampler-aperture.md).

## Lock

The loop bench fits the model from the block decks at its corner, chooses the band with the model's search, which applies the rule of pt_ctrl, and presets VCTRL where the fitted curve puts the line 8 % of a period short. The transient starts from the operating point of the bias and the pump, raises PDEN at cycle 3, and steps the input phase late by T/16 once the loop has settled and held for 20 periods. The transient runs once up to the step cycle and then goes on twice from that state, with and without the step, so the two runs agree to the last digit before the step, which the bench checks. The bandwidth is read from the difference of the two runs, D - T of each period after the step, so that the tail of the acquisition and the CLKDIV pattern cancel. It is fitted from the peak of that response down to 5 % of it as f = -f_in ln(r) / 2π, the fit that the model bench applies to its own step. The step response is compared with the model on the same stimulus. The figures of every point are in the results table of the README.

![Lock transient at tt, 3.2 GHz](plots/lock_tt_3g2.png)

The plot is drawn by `python3 tools/plots.py lock` from the waveforms of the loop bench at tt and 3.2 GHz in run CI def897e (schematic), the branch with the step. The dip in D - T is the T/16 input phase step as the PFD sees it.

## Power

The power bench locks pt_dll on transistors at tt and 3.2 GHz from its own band search, with the pump live and one lane at code 0, and averages the supply current of each block over two whole CLKDIV cycles. It adds pt_ctrl, synthesised onto the kit's typical Liberty, simulated at gate level in Icarus through reset, search, lock and monitor sweeps, and read by OpenSTA with the activity of that run. doc/power.md gives each block's share against the power split of the plan. The total is in the README's results table. It counts one lane. In run CI 2ecae46 (schematic) the interpolator of that lane drew 99.6 µA (0.0697 mW), so each further lane adds about 0.07 mW, plus the current its tap buffers spend on the added tap-line load, which no run has measured. The logic's share (0.1189 mW in that run) comes from synthesis and has no clock tree, wiring or hold buffers, which the routed block would add (about 0.04 to 0.06 mW by estimate, listed in signoff/pending as logic_power_routed).

## Model

The model (doc/model.md) is fitted at each corner from the block decks and closes pt_ctrl under cocotb in the model bench. It gives the bandwidth over the whole input range in the band that each frequency locks in, the lock time from reset over 123 start cases (searches from four PDEN phases and two start voltages, every band forced through BAND_OVR and through START_BAND, and rate changes), of which the cases with distinct model trajectories are counted, and the band and lock point of each frequency. The figures are in the results table of the README.

## Control logic layout

pt_ctrl goes through the stock OpenROAD flow on the asap7 platform with CLKDIV at 400 MHz, repaired and timed at the slow and fast Liberty corners with a 5 % derate (doc/flow.md). Its slack and routing figures are in the results table of the README.

## Doubled wire loads

No analog block is drawn on ASAP7, so the wire loads of the schematic are estimates (0.15 fF a net and 1 fF a tap line, times `wire`). The wire study runs every bench that carries them with `wire = 2` and compares each row's margin with the sign-off run at `wire = 1` (doc/wire_study.md, run /tmp/pt/wire/run1 of df97932 against CI 31002c2, schematic). Doubling the loads costs loop_bandwidth_low at ff_hot and 3.2 GHz (58.96 MHz against 60 MHz) and monitor_agreement at tt and ff_hot at 2.4 GHz (2.29 and 2.47 codes). It gains band_overlap at ff_hot (10.25 %) and 0.5 to 0.9 ps of interpolator INL. The static phase error and the locked spacing error grow by about 1.2 ps and stay met. The study ran on the pump before its tracking reference, with the bandwidth read on the settling after PDEN, and its loop figures were not run again on the present pump or reading. `make study-wire` runs the study again.

![Margins that moved most at wire = 2](plots/wire_study.png)

## Corner crossings

The judged corners pair slow with cold and fast with hot, and each process with its own passive spread. The crossings study runs each block's shortest bench, and the loop bench at both rates, at ss and 125 °C, ff and -40 °C, ff and 125 °C at 0.665 V, and ss_cold and ff_hot with the other passive spread (doc/crossings.md, runs in /tmp/pt/crossings/study2 of `tools/crossings.py` on circuits equal to df97932, schematic, 1.7 core-hours).

The blocks keep working at every crossing, but the loop gain does not hold. The pump current follows V_GS/R_ref of pt_bias, and V_GS falls with temperature, so at ss and 125 °C the unit current drops to 2.97 µA (3.62 µA at ss_cold) and the transistor loop does not lock at either rate (24.0 and 26.3 MHz), while at ff and -40 °C it rises to 5.35 µA and the loop runs at 329.5 MHz at 3.2 GHz and rings at 2.4 GHz. At ff and -40 °C every search start of the model also ends in CAL_FAIL, for a reason not yet found. At ff, 125 °C and 0.665 V the 3.2 GHz loop bandwidth is 59.84 MHz, 0.3 % short. The monitor misses at 3.2 GHz at every crossing but ff and -40 °C by its sampler aperture, and the band overlap falls to -3.91 % at ff_hot with both spreads at 1.2 and to -1.01 % at ss and 125 °C. The study ran on the pump before its tracking reference, with the bandwidth read on the settling after PDEN, and was not run again on the present pump or reading. The model rows at the two temperature crossings (model_bandwidth_hot_slow, model_bandwidth_cold_fast, lock_time_cold_fast) run in every sign-off run, and the other findings are listed in signoff/pending. `make crossings` runs the study again.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of parade-tap is an estimate, not a measurement. The edge shift that a small charge causes is simulated in a transient of the line at lock (24 kicks across the cycle on a line node and on the interpolator's summing node, and kicks on VREG and C_loop), the noise current into each node is simulated with `.noise` on a copy of the block held at the bias points of those kicks, and the two are combined with the loop's first-order high-pass at the bandwidth that the loop bench measured (doc/noise.md).

Over 1 MHz to half the input frequency, parade-tap adds an estimated 0.68 to 0.81 ps RMS at P8 and 0.64 to 0.83 ps RMS at CKOUT (tt at 2.4 and 3.2 GHz, ss_cold and ff_hot at 3.2 GHz, runs /tmp/pt/noise/def897e/tt and /tmp/pt/noise/def897e/corners of `tools/noise_estimate.py` at commit 188900f with the loop bandwidths of CI def897e, schematic). The line stages dominate at P8 and the interpolator's summing node at CKOUT. The reference clock's own jitter passes to every phase unfiltered, because each phase is the input edge delayed, and comes on top of these figures. The input buffer, tap buffers, restorers, samplers and the PFD are left out of the estimate. `make noise` runs the tt points again.

![Phase noise by source at tt, 3.2 GHz](plots/phase_noise_by_source.png)

## Known limits of this design

The rows not met and the parts not built are listed in signoff/pending with their reasons, and each design failure met so far has a note in doc/failures.
