Design review
=============

The plan was read against the specification before any design work, and a second reading of the plan added the cases C1 to C6. Each row gives the failing case, its severity, the fix or the reason for none, and the run that covers it. Figures come from the schematic (transistor netlists) unless a row says otherwise. A run named as pending is not built yet and stands in signoff/pending.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Restored P0 clocked the REF flip-flop and three sampler clocks, restored P8 only the FB flip-flop, so REF lagged by 3 to 9 ps and the loop moved P8 by that much.
     - blocks static error
     - Both restorers are one cell with its own sampler clock buffer, and restored P8 drives three dummy sampler clocks and the same divider load as REF (pt_core, pt_dll).
     - REF-to-FB skew with equal inputs: -0.30 ps at tt in the first loop's restorer bench, which the line deck of the model fit has since replaced; ``loop.phase_error_ps`` of 0.88 and 0.05 ps at tt.
   * - R2
     - D0 driven at full swing was faster than D1 to D8.
     - blocks spacing
     - Two lead-in stages L1 and L2 of the same cell and loads ahead of D0 (pt_line).
     - ``loop.spacing_error_ps``, which includes the P0 to P1 spacing: 1.12 ps at tt and 3.2 GHz, where P0 to P1 is the worst spacing (-1.12 ps, loop bench); ``spacing.error_ps`` (pending).
   * - R3
     - The ripple budget took one K_DL, but K_DL reaches 4 to 9 ns/V near VREG_LO.
     - blocks ripple jitter
     - VREG/VDD transfer at most 0.02 at the largest K_DL in use, follower at no more than 3 µA a fin.
     - ``ripple.added_pp_ps`` of 1.63 to 2.18 ps at the six loop points, the worse of the lock point and the lowest lock VREG that the search allows, with about 0.4 mV of VREG ripple at tt (ripple bench, CI run of 9e49ce2).
   * - R4
     - A kit flip-flop PFD has a 50 to 75 ps reset overlap, which with 3 % pump mismatch gives 2 ps.
     - risks static error
     - Custom PFD flip-flops with a short reset, replica-matched pump, blind time below every band's preset delay.
     - Pump mismatch over 0.40 V to VH at every ICP code: 0.88 % at tt, 0.86 % at ss_cold and 1.20 % at ff_hot, from the first loop's pump bench after the preset change; I_up and I_dn of every code are now the pump deck (``block_pump``). PFD overlap 24.1 ps, blind time 45.5 ps and zero-charge offset -1.53 ps at tt (``block_pfd``); ``loop.phase_error_ps``.
   * - R5
     - A PMOS-input StrongARM evaluates with its clock low, so clocked by restored P0 it read 110 at lock.
     - blocks lock
     - The samplers are clocked through the inverting clock buffer of the restorer (OUTCK), which is counted in t_r.
     - HL reads 001 after lock at every point the loop bench measured (``loop.hl_p2``, ``loop.hl_p4``, ``loop.hl_p6``), and ``loop.locked`` requires it.
   * - R6
     - The harmonic pattern table was wrong in places.
     - minor
     - Corrected table in the architecture; the model computes HL from the same formula.
     - Model tests of HL against the worked cases (tests/test_model_loop.py); ``model.harmonic_locks`` = 0 at every corner.
   * - R7
     - A static error e lands on the wrap spacing as 7e/8.
     - blocks spacing
     - Static error budget of 2 ps, and all eight spacings measured in the locked loop.
     - ``loop.spacing_error_ps``, P7 to the next P0 included: 0.62 to 1.96 ps at the six loop points (loop bench, CI run of 9e49ce2).
   * - R8
     - Rail comparators with 4-fin inputs decide at their threshold one part in five.
     - risks range
     - Thresholds 20 mV outside the lock window, inputs of about 16 fins.
     - Comparator offset is not yet in the spacing bench, which seeds the line, tap buffers, restorers, PFD and pump only. The search threshold check of the model takes 20 mV (3 sigma) of offset plus ripple as its margin (doc/control.md). The rail filter of 1 MΩ and 10 fF moves RAILHI's threshold by 3 to 5 mV at ff_hot and 1 to 3 mV at ss_cold on top of that offset, from the sampler's kick (doc/attempts/loop_bandwidth_low.md).
   * - R9
     - An input outage or a dead line leaves LOCK high.
     - risks lock detection
     - pt_ckdet raises CKLOSS, and ALIVE (restored P0 divided by 64) is read at every check.
     - CKLOSS 1.61 ns after the clock stops at tt (``benches/blocks/ckdet.py``); logic bench cases outage and dead_line.
   * - R10
     - The band search never steps down, so a start between T and 2T locks at 2T for ever.
     - risks lock time
     - LOL, or RAILHI above band 0, restarts at band 0; three LOL restarts set CAL_FAIL.
     - ``model.harmonic_locks`` = 0 over 69 start cases with forced band 3 starts and rate changes at every corner; logic bench cases harmonic_start and restart_band.
   * - R11
     - A replica-biased pump cannot hold 60 to 120 MHz.
     - blocks bandwidth
     - Fixed I_cp near 34 µA with the ICP trim, after S is measured at each corner.
     - ``loop.bandwidth_mhz`` and ``model.bw_min_mhz`` and ``model.bw_max_mhz``; see F1.
   * - R12
     - The mismatch budget did not fit the power budget.
     - blocks spacing
     - One spacing sigma of 1 ps for line and tap buffers, about 230 fins a device.
     - ``spacing.error_ps`` of 8.2 to 13.5 ps over 20 seeds at the six points (spacing bench, CI run of 9e49ce2), after the line was sized for matching and the pump's replica made a full copy of its main source and sink; the record's analysis puts the limit at about nine times the line area and four to five times the pump current, beyond the power row (pending, doc/attempts/phase_spacing.md).
   * - R13
     - VL sat below the follower's V_GS, so the line was dead at VL.
     - risks range
     - RAILLO compares VREG with VREG_LO, and VL = V_GS + VREG_LO.
     - ``tuning.vl_v`` and ``tuning.vh_v``: 0.459 to 0.640 V at tt, 0.494 to 0.605 V at ss_cold, 0.407 to 0.675 V at ff_hot. ``tuning.overlap_pct`` over the windows that the search accepts: 21.4 % at tt, 49.5 % at ss_cold, 6.3 % at ff_hot (pending) (CI run of 9e49ce2).
   * - R14
     - Tap edges too sharp for a linear blend at 2.4 GHz.
     - blocks INL
     - The steered pair current ramps over at least 1.5 tap spacings.
     - ``interp.inl_ps`` of 2.93 to 5.63 ps on transistor taps over all 128 codes with the monitor sampler on CKOUT (interp bench, ``signoff sim`` on 89a5540), most of it an offset between the even and odd mux from the alternating skew of the tap pairs (pending, doc/attempts/interpolator_inl.md).
   * - M1
     - An slvt preset switch leaks 41 nA a fin at ff_hot.
     - minor
     - rvt PMOS preset switch.
     - VCTRL leakage at ff_hot with the pump idle: +21.8 nA at its worst VCTRL (``block_pump``); ``loop.phase_error_ps`` at ff_hot.
   * - M2
     - The CPU budgets added up to more than the CI aim.
     - minor
     - At most 10 minutes a loop point.
     - ``loop.cpu_s`` and the CI run's own time.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With t_r of 85 ps at ss_cold and 3.2 GHz, HL reads 101 at lock and the part never locks, while no row depends on HL.
     - blocks lock
     - ``loop.locked`` requires HL = 001 from the transistor samplers and both rail flags low. The loop prints the sampler clock delay from P0.
     - ``loop.locked``; ``loop.clock_delay_ps`` of 19.6 to 21.0 ps; t_r of 30.9, 32.4 and 30.1 ps at tt, ss_cold and ff_hot from the line deck, which the model uses for HL.
   * - C2
     - Search and loss of lock share one RAILLO threshold, so ripple can keep the logic from ever deciding.
     - risks lock
     - A higher search threshold inside the band overlap for bands 0 to 2.
     - Logic bench case railsr_flicker; RAILSR is read only during the search.
   * - C3
     - Pump, PFD and restorer mismatch is never simulated, though it sets static error and wrap spacing.
     - risks static error
     - Restorers, PFD and pump in the fixed-seed mismatch run, with 7/8 of the zero-charge offset added to the wrap spacing.
     - ``spacing.error_ps`` (pending).
   * - C4
     - No block supplies the bias currents, so an ideal 34 µA would pass the bandwidth rows.
     - blocks bandwidth
     - pt_bias, a transistor reference with start-up, feeds every current source, and the loop bench uses it.
     - ``loop.bandwidth_mhz``; unit sink currents of 4.01, 3.62 and 4.32 µA at tt, ss_cold and ff_hot (``block_startup.unit_sink_ua``). The spread is not yet in the ICP budget.
   * - C5
     - The direction of WEIGHT was undefined, so the decoder and the interpolator could disagree by 10 codes.
     - blocks lane
     - One lane code table in the block reference, followed by pt_interp and, later, the decoder.
     - ``interp.inl_ps`` and ``monitor.code_error`` with vectors from the decoder (pending).
   * - C6
     - Ripple and spacing at 2.4 and 3.2 GHz can miss the lock point at the lowest accepted VREG.
     - risks ripple, spacing
     - Also run both benches at the frequency and band that put VREG lowest.
     - ``ripple.added_pp_ps`` and ``spacing.error_ps`` (pending).

Review of the first loop
------------------------

The first closed loop was read with its netlists, benches, sign-off run and waveforms, and fixed-seed mismatch and ripple decks were run on the landed line. Figures below are from the schematic runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - S at lock spans 3.6 to 12.3 /V, I_cp follows pt_bias and C_loop follows cspread, so a pump current set by band alone gave 50.5 MHz at ss_cold and 3.2 GHz.
     - blocks bandwidth
     - Δ_SR of 0.267 VDD lifts the lock point, and pump codes of 56, 68, 76 and 88 µA with ICP by band 2, 3, 3, 2 set each corner's bands apart, chosen with the model. The pump reference that follows C_loop and the input frequency is not built yet.
     - ``loop.bandwidth_mhz`` of 62.2 to 101.2 MHz at the six loop points with the rail filter on 1 MΩ and 10 fF (CI run of 9e49ce2). ``model.bw_min_mhz`` and ``model.bw_max_mhz``: 84.5 to 103.7 MHz at tt, 64.0 to 100.0 MHz at ss_cold, 77.4 to 105.6 MHz at ff_hot (model bench, same run). A stronger pump idle buffer lifted the 2.4 GHz points past 120 MHz and was not kept (doc/failures/pump-idle-buffer-bandwidth.md).
   * - F2
     - Threshold mismatch moves a stage by a tenth of its delay, 5.5 ps sigma at tt and 2.4 GHz.
     - blocks spacing
     - Raise the lock VREG (F3), rank the devices, size from the spacing bench within the power budget.
     - ``spacing.error_ps`` of 8.2 to 13.5 ps over 20 seeds at the six points (spacing bench, CI run of 9e49ce2, pending). The ranking put the pump's replica first, then the stage inverters and the tap buffers; the line was sized in two steps and the replica made a full copy of the main source and sink (doc/attempts/phase_spacing.md).
   * - F3
     - Bands 0 to 2 were accepted once VREG cleared VREG_LO + 30 mV, so tt at 3.2 GHz locked 4 mV above that threshold.
     - blocks F1, F2, ripple
     - RAILSR on VCTRL against VREFSR = VDD - Δ_SR with Δ_SR = 0.267 VDD (187 mV at tt), read only during the search; the rail samplers read VCTRL through a 10 ns filter.
     - The model's table of band and lock point by frequency and corner (doc/control.md): lock VCTRL of 0.530 and 0.568 V in band 0 at ss_cold, 0.538 and 0.540 V at tt, 0.427 and 0.495 V in band 3 at ff_hot (loop bench, CI run of 9e49ce2). ``ripple.added_pp_ps`` at the lowest lock VREG: 1.63 to 2.18 ps.
   * - F4
     - The loop took 848 to 1366 s a point and the sign-off ran past its time-outs.
     - blocks landing
     - The loop bench drops its tuning sweeps, takes its band from the fitted model, runs at a 2 ps step (checked against 1 ps at tt), and fits the bandwidth from the settling. Each bench's time-out is three times its measured CPU, and .ci/run prints the CPU of the whole run.
     - ``loop.cpu_s`` of 364 to 422 s a point, still over the 300 s aim (doc/attempts/loop_cpu.md, pending as loop_cpu); 151 core-minutes for the whole CI run of 9e49ce2.
   * - F5
     - The loop bench chose its band by its own sweep and found none at ff_hot and 2.4 GHz.
     - blocks lock
     - pt_ctrl, the model and the loop bench take their counts and rule from model/control.toml, and the loop bench calls the model's search.
     - The loop bench locks in band 3 at ff_hot and 2.4 GHz with the band the model accepts; its lock flag there is held low by a ripple at the CLKDIV rate (doc/failures/loop-clkdiv-ripple-ff-hot.md).
   * - F6
     - PRESET ended long before the pump's replica loop could source.
     - blocks lock from reset
     - The gate driver of the pump's source takes seven more units while PRESET is high, and T_PRE holds PRESET 64 cycles after reset.
     - ``block_startup.settle_ns`` of 29.6, 43.4 and 18.4 ns at tt, ss_cold and ff_hot against T_PRE of 160 ns at 400 MHz; ``model.lock_time_us`` of 0.74 µs at tt, which includes T_PRE.
   * - F7
     - Band 3 at ss_cold exceeds the 2.4 GHz period at VH, so the tuning bench measured one point.
     - blocks overlap
     - The line deck of the model fit sums the eight stage delays, so a delay over one period is measured directly.
     - ``tuning.overlap_pct`` of 49.5 % at ss_cold, where every band is measured on a slower clock with VREG held where the 2.4 GHz line stops passing edges, and the bench names each band so measured (CI run of 9e49ce2). The same bench judges every corner over the windows the search accepts, which gives 6.3 % at ff_hot (pending, doc/attempts/band_overlap.md).
   * - F8
     - The interpolator's one-sector INL is 3.4 ps with ideal taps at ff_hot and 2.4 GHz.
     - risks INL
     - A summing time constant that follows the tap spacing.
     - ``interp.inl_ps`` of 2.93 to 5.63 ps on transistor taps (``signoff sim`` on 89a5540, pending). The largest term is the even and odd mux offset; a summing capacitor of 60 fF cut ff_hot 2.4 GHz from 5.22 to 4.47 ps but needs switching with the band, and two changes of the odd mux's inputs made it worse (doc/attempts/interpolator_inl.md).
   * - F9
     - Block benches were Python deck writers.
     - minor
     - The block benches that the model fit uses are plain decks with .meas lines (startup, ladder, pump, cloop, pfd, interp_delay, line), and signoff runs all but the line deck as deck benches. The line deck runs in every model fit.
     - ``duplicates``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A search threshold on VREG cannot sit high at every corner, because the follower's V_GS moves by 60 mV.
     - blocks search at ss_cold
     - RAILSR compares VCTRL with VDD - Δ_SR, the model prints the least Δ_SR at each corner.
     - The model accepts a band at every input frequency at every corner with Δ_SR between its least and greatest values (doc/control.md), and ``loop.locked`` = 1 at all six loop points (CI run of 9e49ce2).
   * - V2
     - PRESET at VDD saturated the pump's replica loop.
     - blocks lock from reset
     - PRESET holds VCTRL through a divider near VH (0.634 V at tt), inside the replica's compliance.
     - ``block_startup.recovery_ns`` of 0.36, 0.17 and 0.49 ns at tt, ss_cold and ff_hot; ``block_startup.preset_ns`` of 5.5, 7.7 and 3.7 ns.
   * - V3
     - The spacing budget left no room for the static phase error.
     - blocks spacing
     - Static phase error at most 1 ps, spacing sigma at most 1.25 ps.
     - ``loop.phase_error_ps`` of 0.64 to 1.53 ps at the six loop points (CI run of 9e49ce2), above the 1 ps budget at three; ``spacing.error_ps`` of 8.2 to 13.5 ps (pending).
   * - V4
     - The matching area may not fit the power budget.
     - risks power
     - Lock point high in the window, devices ranked by their share, power run with each sizing step.
     - Supply of the spacing bench deck at the lock point: 851 µA at tt and 2.4 GHz for the first cut, 960 µA at tt and 3.2 GHz after sizing, about 50 µW more with the full-size pump replica (doc/attempts/phase_spacing.md); ``power.total_mw`` (pending, not built).
   * - V5
     - The CPU budget did not add up.
     - blocks landing
     - Each bench budgeted from its measured cost, the whole CI aimed at 120 core-minutes and printed by .ci/run.
     - The CPU line of each CI run, and ``loop.cpu_s``: 151 core-minutes for the whole of .ci/run on a clean clone of 9e49ce2, with loop points of 364 to 422 s against the 300 s aim (pending, doc/attempts/loop_cpu.md). The interp bench runs outside the sign-off configuration to hold the CI within 200 core-minutes.

Review of the corners landing
-----------------------------

The sign-off was run again on a clean clone of the corners landing, and points that no bench ran were added: 2.8 GHz at the three corners, the corners with the resistor and capacitor spreads crossed, and the spacing and monitor benches at 2.8 GHz. G1 to G7 are circuit and model faults that later work takes up. G8 and G9 are mended in the logic and its benches, and the CPU part of P4 is recorded.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - I_cp is V_GS/R from pt_bias and the loop capacitor follows cspread, so the loop gain goes as 1/(R·C). With both spreads at 0.8 at ss_cold the loop rang, and with both at 1.2 at ff_hot it settled at about 26 MHz.
     - blocks lock and bandwidth at a crossing
     - Open. A pump reference that follows C_loop and the input rate, with the ICP table set on the model at both crossings.
     - Rows lock_crossed_fast and _slow and loop_bandwidth_crossed_fast and _slow, run by the loop bench in the sign-off run and listed in signoff/pending: neither crossed point locks, the fast one gives no bandwidth (model 332 MHz) and the slow one 26.1 MHz (model 23.8 MHz).
   * - G2
     - The static phase error is met on the nominal part only. Across the 20 seeds of the spacing bench the restored D - T at lock reaches 18 ps at ss_cold.
     - blocks static error and spacing
     - Open. The pump's idle buffer and replica matching, with the bandwidth held by the reference of G1.
     - ``spacing.static_error_ps``, the worst magnitude over the seeds, judged by static_phase_error_seeded (pending).
   * - G3
     - At the line's overdrive of 50 to 90 mV, area alone needs about nine times the line to meet the interior spacings.
     - blocks spacing
     - Open. Tap buffers at twice the fins, phase averaging, then twice the stage fins, each step run with the power bench.
     - phase_spacing (pending), with each step in doc/attempts/phase_spacing.md.
   * - G4
     - L1 is driven at full swing from a VREG supply, so its rising and falling strengths differ and a rail skew alternates along the line. The odd mux reads 1.3 to 5.2 ps late.
     - blocks INL
     - Open. A lead-in with equal rising and falling strength and full-strength cross-coupling.
     - interpolator_inl (pending, interp bench outside the sign-off run for its CPU).
   * - G5
     - The monitor sampler's clock-to-decision delay is 2.1 to 3.5 codes at 3.2 GHz.
     - blocks monitor agreement
     - Open. A second, matched sampler that cancels the aperture by symmetry.
     - monitor_agreement and its stretch aim (pending).
   * - G6
     - The rail comparators are first-cut 4 and 6 fin pairs that no seeded run includes.
     - risks lock at every corner
     - Open. Input pairs of about 16 fins, seeded in the spacing run.
     - rail_comparators (pending).
   * - G7
     - The model applies a period's pump charge to an edge already in the line and fits its regulator pole on large steps.
     - blocks model agreement
     - Open. Edge kernels for the line and the lead-in, a T/16 interval sensitivity and a response of at least 32 periods.
     - model_agreement (pending).
   * - G8
     - MON, HL and ALIVE drove CLKDIV flops without synchronisers, a separate failed flop let the state reach FAILED with CAL_FAIL low, and CKLOSS cleared the sticky LOL.
     - risks monitor and lock detection
     - Mended. Two-flop synchronisers on every flag input (the rail flags too, because RAILHI and RAILSR change just after the CLKDIV edge that samples them), PRESET, PDEN and CAL_FAIL registered from the state, and LOL held in the register domain until STATUS is read (doc/control.md, doc/registers.md).
     - Logic bench cases monitor_noise, raillo_flicker, hl_flicker and outage_lol, and a check in every cycle that exactly one of PRESET, PDEN and CAL_FAIL is high; each case failed on the fault it guards in a scratch copy of pt_ctrl (doc/control.md). The flow times the second flop of every synchroniser (doc/flow.md).
   * - G9
     - MON was an exact 0 or 1 at each code, so a count of 8 samples would pass, and at most 33 of the 69 start cases differed in the model.
     - minor
     - Mended. MON drawn from a seeded Gaussian edge around the crossing with the interpolator's latency, the preset's RC from the cloop deck, the PDEN arming phase, every band forced at every frequency, and model.start_cases counting distinct trajectories.
     - logic_bench and start_cases. The new forced-band starts at ss_cold found LOCK held on a line that had stopped past P0, because ALIVE divided REF. ALIVE now divides FB (doc/failures/model-lock-on-stopped-line.md).
   * - G10
     - Records that no run made: figures and CPU from different runs, a tuning bench that holds VREG, lock points read from a committed table, stale datasheet figures, stretch misses unlisted.
     - honesty
     - Mended. The README's results table is written by tools/results_table.py from the values.csv of the run it names and the CPU line that .ci/run printed in that run, and the stretch miss is listed. The tuning bench holds VCTRL with the follower live on its slow steps. The lock table was removed, and every bench finds its own lock point in its own run with a short search. The datasheet's block figures are written by tools/block_figures.py from the model bench's fit in the run they name.
     - band_overlap moved to 17.89 % at tt and 34.92 % at ss_cold on the live follower (doc/attempts/band_overlap.md), still met there.

Review of the plan for the pump and the lanes
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A pump reference that follows C_loop does not hold the fast crossing alone, because the line's own capacitors scale with cspread and the line locks where S is larger.
     - blocks bandwidth at the fast crossing
     - Open. The model fitted at both crossings, and I_cp that follows the lock position as well as the band.
     - loop_bandwidth_crossed_fast and _slow (pending).
   * - P2
     - A clocked reference ripples, and the ripple is pump mismatch.
     - blocks static error
     - Open. Ripple held to about 3 %, a reference block bench, and each bench starting the reference from its own settled run.
     - static_phase_error_seeded (pending).
   * - P3
     - Two samplers averaged as planned do not cancel the aperture: the sweep stops at the first crossing and a plain mean fails at the code wrap.
     - blocks monitor agreement
     - Open. A complement of CKOUT, a sweep that finds both crossings, and a modular mean that keeps the half code.
     - monitor_agreement (pending).
   * - P4
     - The CPU budget did not add up once the crossed points, the flow, the interp and power benches and the lock searches were added.
     - blocks landing
     - Partly mended. The model fit runs on shorter block decks, the ripple bench's lowest lock runs once a corner, every transistor deck that converges with it uses KLU, the interp sweep runs at reltol 3e-3, and the pump-capacitor fault reruns the model at tt alone (doc/attempts/bench_cpu.md, doc/attempts/interpolator_inl.md); the spacing bench and the interp settle periods could not be cut without moving their figures. CI 48f57b8, with the interp and power benches and each bench's own lock search, printed 197 core-minutes.
     - The CPU line of each CI run, and bench_cpu (pending).
   * - P5
     - The planned order re-tuned what later work moves.
     - risks bandwidth after the lane work
     - Mended in the plan. The logic and flow work came first, and the lane work ends by refitting the ICP table and the model.
     - The bandwidth rows and model_agreement in the release run.

Review of the studies landing
-----------------------------

The sign-off was run on a clean clone of the studies landing, and the logic, the flow scripts, the power bench, the studies and the CPU cuts were read against their runs. H1, H2, H6 and H8 are mended in the repairs that followed, H9 in part. H3 to H5 and H7 are circuit, model and study work of later pieces.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - flow/timing.tcl extracted the routed nets and then took its slacks without reading the extraction back, so every figure was timed on pin loads (1742 unannotated drivers), and the check_setup report went to a file that nothing read.
     - makes the slack and the layout fault unearned
     - Mended. Each corner's timing writes the SPEF and reads it back before any slack is taken, and the bench stops on a loaded driver without full parasitics, on any check_setup finding and on any slew or capacitance violation, and prints the annotation and violation counts beside route_violations (doc/flow.md). HOLD_SLACK_MARGIN stays at 20 ps.
     - setup_slack and hold_slack. On the 074d0bb RTL the annotated timing gave 0.4445 ns and 19.3 ps (13.2 ps on pin loads), and the planted fast-corner fault -5.1 ps (-12.1 ps on pin loads), so it is still caught, with less margin (doc/failures/flow-timing-without-parasitics.md). CI 2ecae46, on the RTL of H2, gave 0.4443 ns and 18.5 ps, and -8.3 ps with the fault.
   * - H2
     - While locked, one synchronised RAILLO in band 3 or RAILHI in band 0 parked the logic in FAILED, and one RAILHI in bands 1 to 3 restarted the search, while a loss of lock needed LOL_CHECKS bad checks in a row.
     - risks lock in the field
     - Mended. A rail flag after lock is a bad check like any other, and FAILED follows only a run of LOL_CHECKS checks that all raised the band's fail rail; any other run of LOL_CHECKS bad checks restarts the search. The search keeps its single reading at the end of its window, which stays open as search_rail_sample (doc/control.md, "Rail flags after lock").
     - logic_bench: cases raillo_band3, railhi_band0 and railhi_restart, and raillo_flicker's band-3 half judged on its cycle. Eight scratch bugs were each caught (doc/control.md), and the planted logic fault is caught by three cases (doc/failures/logic-rail-flag-single-sample.md).
   * - H3
     - The temperature crossings were put down to the pump reference, while most of their spread is the line's S at the lock point.
     - blocks the crossing rows
     - Open. The map of the loop gain at every corner and crossing, then a pump current that follows S at the lock point as well as C_loop and the input rate.
     - model_bandwidth_hot_slow and model_bandwidth_cold_fast, locked and pending with their figures.
   * - H4
     - At ff and -40 °C every search start of the model ends in CAL_FAIL, most likely because a descent overshoots into a stopped line and the phase detector loses its pairing.
     - blocks lock_time_cold_fast
     - Open. The trace of one case, a re-arm on the symptom and a bound on the charge per period (next piece of work).
     - lock_time_cold_fast, locked and pending with no figure.
   * - H5
     - The mixed passive crossings and two supply crossings are neither run nor listed.
     - blocks the bandwidth rows at allowed corners
     - Open. Run in the crossings study after the pump work, on the model over the whole input range.
     - The crossings study at the release.
   * - H6
     - The model fit's copy of the start-up deck stops at 201 ns, so no row read the pump's recovery after the PRESET release.
     - risks lock from reset
     - Mended. The sign-off run runs block_startup, the whole start-up deck, at the three corners, with rows on its recovery and preset times. The pump reference joins the deck once it exists.
     - startup_recovery (at most 80 ns) and startup_preset (at most 20 ns).
   * - H7
     - The CKOUT jitter estimate holds at code 0 only and leaves the buffers in the clock path out.
     - understates the datasheet
     - Open. One code per sector with the buffers and the output stage kicked, each figure labelled with its code.
     - The noise estimate at the release.
   * - H8
     - Records that differed from their runs: plot captions, the monitor bench's description, the gate-level sweep in doc/power.md, the band_overlap pending reason, the ripple transfer figure, the CI's wall time and the block-deck 'tool:' row.
     - honesty, minor
     - Mended. Each record was corrected from the run it names, and the 'tool:' row quotes the command's message.
     - The records of the next CI run.
   * - H9
     - The power row leaves out the logic's clock tree and every lane but one.
     - not a miss
     - Partly mended. The datasheet states that one lane is counted, what each further lane adds, and that the logic's figure has no clock tree or wiring. Timing and powering the routed netlist with its parasitics is open as logic_power_routed.
     - power.

Review of the plan for the crossings
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A reference that follows C_loop, the input rate and the lock position cannot hold the window, because G = f_in S spans about five times over the corners and crossings.
     - blocks the bandwidth rows at the crossings
     - Open. Continuous tracking chosen from an attribution table that gives the line's overdrive and G at every point, with every pump branch biased from the reference and ICP a trim in tracking only.
     - The bandwidth rows at every loop point, and the table of the next piece of work.
   * - Q2
     - A re-arm on a stalled ALIVE never fires in the failing case, because ALIVE divides FB by 64 and FB keeps running once the pairing is lost.
     - blocks lock_time_cold_fast
     - Open. A re-arm on the symptom in pt_pfd or on RAILHI in pt_ctrl, the charge per period bounded in the search and in tracking, and stall and rate-change cases.
     - lock_time_cold_fast and the logic bench (next piece of work).
   * - Q3
     - The pump would be chosen on a model whose bandwidth the transistor loop misses by a factor of 0.78 to 1.31.
     - blocks the bandwidth rows
     - Open. Model agreement with the idle node and the PFD's small-pulse gain, and a row on the transistor-to-model bandwidth ratio.
     - model_agreement and the ratio row (a later piece of work).
   * - Q4
     - The added rows did not fit the CPU cap, and the same clean clone on two cores printed 228 core-minutes and 116 minutes.
     - blocks landing
     - Partly mended. Only the model's crossing rows are locked. The cuts of doc/attempts/bench_cpu.md ("Cuts for the pump work") took the fit's settle and pump decks, the loop's start-up and interpolator decks and one settle deck, the monitor's first sweep, the spacing bench's cold operating points and the flow's tail steps, each with the same figures, about 7 core-minutes a run. CI 2ecae46 printed 165 core-minutes and 56 minutes on eight cores, about 176 at the review's host speed against the aim of 165. The project's CI then ran the same work at 200 core-minutes on a host about a fifth slower and failed, so the interp and monitor sweeps went to a 2.5 ps step (figures within 0.07 ps and 0.02 codes, about 5 core-minutes, doc/attempts/bench_cpu.md, "Cuts after the host a fifth slower"). CI 4e4d0cb printed 214 core-minutes and 72 minutes on a host 1.35 times slower than that of CI 2ecae46 and exited 1 on the budget; the same work is about 158 core-minutes at the speed of CI 2ecae46, about 169 at the review's host speed. The project's CI printed 224 core-minutes on that work and failed; the cuts of "Cuts after the project's CI at 224 core-minutes" (looser Newton tolerances in the loop, interp and tuning decks, each spacing seed's first warm run at 3 ps, the ripple bench's repeated lock run, one divider settle period) took about 17 to 21 core-minutes off the changed benches, and CI 9c635b3 printed 200 core-minutes and 68 minutes, just over the limit, with the unchanged points 0 to 29 % slower than in CI 4e4d0cb on the same machine.
     - The CPU line of each CI run, and bench_cpu (pending).
   * - Q5
     - Bandwidth fitted to the settling after PDEN; the step response after lock read 125 to 159 MHz at 2.4 GHz.
     - blocks loop_bandwidth_high
     - Mended. Run without the step subtracted; pump sinks follow VCTRL.
     - loop_bandwidth_low and _high.
