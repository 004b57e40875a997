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
     - REF-to-FB skew with equal inputs: -0.30 ps at tt (``benches/blocks/restore.py``); ``loop.phase_error_ps``.
   * - R2
     - D0 driven at full swing was faster than D1 to D8.
     - blocks spacing
     - Two lead-in stages L1 and L2 of the same cell and loads ahead of D0 (pt_line).
     - ``loop.spacing_error_ps``, which includes the P0 to P1 spacing: 2.40 ps at tt and 3.2 GHz, where P0 to P1 is the worst spacing (-2.40 ps); ``spacing.error_ps`` (pending).
   * - R3
     - The ripple budget took one K_DL, but K_DL reaches 4 to 9 ns/V near VREG_LO.
     - blocks ripple jitter
     - VREG/VDD transfer at most 0.02 at the largest K_DL in use, follower at no more than 3 µA a fin.
     - Regulator transfer VREG/VDD at 100 MHz of 0.019 to 0.021 at tt (scratch .ac decks of pt_reg, not a project bench); ``ripple.added_pp_ps`` (pending).
   * - R4
     - A kit flip-flop PFD has a 50 to 75 ps reset overlap, which with 3 % pump mismatch gives 2 ps.
     - risks static error
     - Custom PFD flip-flops with a short reset, replica-matched pump, blind time below every band's preset delay.
     - Pump mismatch over 0.40 V to VH at every ICP code: 0.88 % at tt (``benches/blocks/cp_currents.py``). PFD overlap 22.3 ps, blind time 40 to 60 ps, zero-charge offset -0.90 ps at tt and 3.2 GHz (``benches/blocks/pfd_cp.py``); ``loop.phase_error_ps``.
   * - R5
     - A PMOS-input StrongARM evaluates with its clock low, so clocked by restored P0 it read 110 at lock.
     - blocks lock
     - The samplers are clocked through the inverting clock buffer of the restorer (OUTCK), which is counted in t_r.
     - HL reads 001 after lock at every point the loop bench measured (``loop.hl_p2``, ``loop.hl_p4``, ``loop.hl_p6``), and ``loop.locked`` requires it.
   * - R6
     - The harmonic pattern table was wrong in places.
     - minor
     - Corrected table in the architecture; the model computes HL from the same formula.
     - Model test of HL (pending with the model).
   * - R7
     - A static error e lands on the wrap spacing as 7e/8.
     - blocks spacing
     - Static error budget of 2 ps, and all eight spacings measured in the locked loop.
     - ``loop.spacing_error_ps``, P7 to the next P0 included: 2.40 and 2.73 ps at tt, 3.01 ps at ff_hot and 3.2 GHz.
   * - R8
     - Rail comparators with 4-fin inputs decide at their threshold one part in five.
     - risks range
     - Thresholds 20 mV outside the lock window, inputs of about 16 fins.
     - Comparator offset in the mismatch run (pending).
   * - R9
     - An input outage or a dead line leaves LOCK high.
     - risks lock detection
     - pt_ckdet raises CKLOSS, and ALIVE (restored P0 divided by 64) is read at every check.
     - CKLOSS 1.61 ns after the clock stops at tt (``benches/blocks/ckdet.py``); logic bench cases (pending).
   * - R10
     - The band search never steps down, so a start between T and 2T locks at 2T for ever.
     - risks lock time
     - LOL, or RAILHI above band 0, restarts at band 0; three LOL restarts set CAL_FAIL.
     - ``model.harmonic_locks`` and the logic bench (pending).
   * - R11
     - A replica-biased pump cannot hold 60 to 120 MHz.
     - blocks bandwidth
     - Fixed I_cp near 34 µA with the ICP trim, after S is measured at each corner.
     - ``loop.bandwidth_mhz``: 76.7 and 90.2 MHz at tt, 50.5 MHz at ss_cold and 3.2 GHz, so the ICP trim for each corner is still open; ``model.bw_min_mhz`` and ``model.bw_max_mhz`` (pending).
   * - R12
     - The mismatch budget did not fit the power budget.
     - blocks spacing
     - One spacing sigma of 1 ps for line and tap buffers, about 230 fins a device.
     - ``spacing.error_ps`` over 20 seeds (pending). The first cut is not sized for mismatch.
   * - R13
     - VL sat below the follower's V_GS, so the line was dead at VL.
     - risks range
     - RAILLO compares VREG with VREG_LO, and VL = V_GS + VREG_LO.
     - ``tuning.vl_v`` and ``tuning.vh_v``: 0.441 to 0.640 V at tt, 0.451 to 0.605 V at ss_cold, 0.407 to 0.675 V at ff_hot. ``tuning.overlap_pct`` on that window: 60.2 % at tt and 61.4 % at ff_hot, no figure at ss_cold (pending).
   * - R14
     - Tap edges too sharp for a linear blend at 2.4 GHz.
     - blocks INL
     - The steered pair current ramps over at least 1.5 tap spacings.
     - ``interp.inl_ps`` (pending).
   * - M1
     - An slvt preset switch leaks 41 nA a fin at ff_hot.
     - minor
     - rvt PMOS preset switch.
     - VCTRL leakage at ff_hot with the pump idle: +21.5 nA at 0.40 V and -14.6 nA at VH (``benches/blocks/cp_leakage.py``); ``loop.phase_error_ps`` at ff_hot.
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
     - ``loop.locked``; ``loop.clock_delay_ps`` of 19.6 to 21.2 ps, and t_r of 30 to 43 ps at every corner (``benches/blocks/restore.py``). t_r is not yet handed to the model, which is not built.
   * - C2
     - Search and loss of lock share one RAILLO threshold, so ripple can keep the logic from ever deciding.
     - risks lock
     - A higher search threshold inside the band overlap for bands 0 to 2.
     - Logic bench (pending).
   * - C3
     - Pump, PFD and restorer mismatch is never simulated, though it sets static error and wrap spacing.
     - risks static error
     - Restorers, PFD and pump in the fixed-seed mismatch run, with 7/8 of the zero-charge offset added to the wrap spacing.
     - ``spacing.error_ps`` (pending).
   * - C4
     - No block supplies the bias currents, so an ideal 34 µA would pass the bandwidth rows.
     - blocks bandwidth
     - pt_bias, a transistor reference with start-up, feeds every current source, and the loop bench uses it.
     - ``loop.bandwidth_mhz``; unit currents of 0.88 to 1.13 of tt over the corners (``benches/blocks/bias_startup.py``). The spread is not yet in the ICP budget.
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
