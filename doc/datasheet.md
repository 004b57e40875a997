# parade-tap datasheet

parade-tap is a delay-locked loop that turns a 2.4 to 3.2 GHz clock into eight phases 45° apart on ASAP7 at 0.7 V. The line runs from VREG, the source of an nmos_slvt follower whose gate is the loop capacitor, and a two-bit switched load on every stage sets the band. This page gives the design as it stands and the figures measured on it. Every figure is from the schematic (transistor netlists with estimated wire loads) and names its run. Nothing here is from an extracted layout, because no layout of the analog blocks is drawn on this kit.

## Operation

After reset the control logic pt_ctrl holds PRESET for 64 CLKDIV cycles (T_PRE), so that the bias and the pump's replica loop settle, with the band at 0 (the shortest delay). PRESET holds VCTRL near VH through a divider, which keeps the replica loop inside its compliance. The logic then enables the phase detector, which arms on the first FB edge, and the pump lengthens the line until P8 lines up with the next P0. After 32 cycles the logic reads the flags. In bands 0 to 2 the band steps up when RAILSR reports VCTRL below the search threshold VDD - Δ_SR, so that the lock point sits high in the window. In band 3 RAILLO ends the search with CAL_FAIL. Once a band is accepted only RAILLO, RAILHI, HL and ALIVE are checked, and 16 good checks in a row assert LOCK. The sequence, the registers and the rules are in doc/control.md and doc/registers.md, and every count is in the control table model/control.toml.

| Quantity | Value |
|---|---|
| VREG_LO | 0.25 V |
| Search threshold on VCTRL (VREFSR) | VDD - Δ_SR with Δ_SR = 0.267 VDD, 0.513 V at VDD = 0.70 V, ratiometric |
| VCTRL window | VL (VREG at VREG_LO) to VH = VDD - 60 mV |
| RAILLO threshold (VREFLO) | 0.23 V at VDD = 0.70 V, ratiometric |
| RAILHI threshold (VREFHI) | VDD - 40 mV |
| T_PRE | 64 CLKDIV cycles |
| C_loop | 1 pF × cspread |
| I_cp for ICP = 0 to 3 | 56, 68, 76, 88 µA by design |
| ICP after reset | 2 in bands 0 and 3, 3 in bands 1 and 2 |
| Follower | nmos_slvt, 192 fins |
| VREG decoupling | 1 pF × cspread |
| Pump replica | a full copy of the main source and sink, 56 µA |
| Rail sampler input filter (RAILHI, RAILSR) | 1 MΩ × rspread and 10 fF × cspread, 10 ns |

The pump codes are the design values of pt_cp, and the pump deck of the model fit measures them at each corner.

## Block figures

The model bench fits the block decks of benches/blocks at every corner in each sign-off run, and the table below is written from that fit by `python3 tools/block_figures.py RUN --name NAME --doc doc/datasheet.md`.

<!-- block figures: begin -->
Fitted by the model bench in run CI 31002c2, from the block decks on the schematic; written by tools/block_figures.py from that run's params.json files.

| Block | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pt_bias and pt_cp | settled from the supply ramp (ns) | 29.1 | 42.7 | 18.1 |
| pt_cp | I_up and I_dn for ICP = 0 to 3 at VCTRL 0.52 V (µA) | 55.7/56.0, 67.6/67.7, 75.6/75.5, 87.5/87.1 | 49.7/49.9, 60.3/60.4, 67.4/67.3, 78.0/77.6 | 61.2/60.9, 74.1/73.7, 82.6/82.2, 95.5/94.8 |
| pt_cp | C_loop seen by the pump (pF) | 1.012 | 1.210 | 0.814 |
| pt_cp | largest idle current into VCTRL (nA) | +0.19 | -0.03 | +22.11 |
| pt_cp | VCTRL preset level (V) | 0.634 | 0.603 | 0.666 |
| pt_cp | preset time constant from 0 V and from VDD (ns) | 1.67, 1.57 | 2.40, 2.23 | 1.09, 1.04 |
| pt_pfd with pt_cp | zero-charge offset (ps) | -1.46 | -3.10 | -0.19 |
| pt_pfd with pt_cp | INC and DEC overlap, blind time (ps) | 24.7, 46.6 | 27.3, 51.0 | 23.2, 44.1 |
| pt_reg | regulator pole (MHz) | 961 | 867 | 1114 |
| pt_ladder | VREFLO, VREFSR, VREFHI (V) | 0.230, 0.513, 0.660 | 0.218, 0.488, 0.627 | 0.241, 0.539, 0.693 |
| pt_inbuf and lead-in | input clock edge to P0 (ps) | 147.8 | 122.4 | 143.0 |
| pt_restore and pt_sampler | P0 edge to the P2 sampler decision (ps) | 38.1 | 39.5 | 48.2 |
| pt_interp | P0 edge to CKOUT at code 0 (ps) | 102.2 | 122.6 | 89.3 |
<!-- block figures: end -->

## Tuning

The tuning bench holds VCTRL on a staircase in each band, clocks the line at 2.4 GHz and measures the delay from P0 to P8 at every step, with the real restorer, sampler and interpolator loads on the taps. The window low end VL is the VCTRL at which VREG reaches VREG_LO, and the overlap of two bands is judged over the windows that the band search accepts: bands 0 to 2 from the search threshold VREFSR up to VH, band 3 from VL. A step at which the line passes no settled edge pair on the 2.4 GHz clock, because its delay exceeds the period, is run again with VCTRL held and the follower driving VREG, on a clock whose period is the step's predicted delay, near where the loop would lock there, and the bench prints which band and range it measured that way. VL is the VCTRL at which band 3 reaches VREG_LO, read on its own steps. The follower's V_GS falls by about 22 mV for every factor e of lower clock, so a slow step sits at a higher VREG than the same VCTRL on the 2.4 GHz clock (doc/attempts/band_overlap.md).

The range and overlap figures of every corner are in the README's results table. At ff_hot the line is flat near VH, so band 0 covers most of its accepted window before it reaches band 1's delay at VH, and the overlap misses the 10 % of the specification. The plots are drawn by `python3 tools/plots.py tuning` from the tuning bench's logs in run CI 31002c2 (schematic). Points measured on a slower clock are drawn hollow, and the dashed lines are the periods of 2.4 and 3.2 GHz.

![Tuning curves at tt](plots/tuning_tt.png)

![Tuning curves at ss_cold](plots/tuning_ss_cold.png)

![Tuning curves at ff_hot](plots/tuning_ff_hot.png)

## Supply ripple

The ripple bench holds VCTRL on C_loop at the lock point with the pump idle, puts 20 mV peak to peak of 100 MHz on VDD, and compares the P8 edges over a 6.5 ns window that holds the ripple's peak and trough with those of a quiet copy of the same deck. It runs at the lock point and at the lowest lock VREG that the search allows at the corner, and prints the worse of the two. Both lock points come from the band search of python/parade_tap/lockpoint.py, run on the line in the bench's own run. The added jitter of every point is in the README's results table. At tt and 3.2 GHz VREG carries about 0.4 mV of ripple (a VREG/VDD transfer near 0.02 at 100 MHz), which the bench prints with each point.

## Matching

The spacing bench draws a threshold offset with a sigma of 20 mV / sqrt(nfin) on every device of the regulator, the line, the tap buffers, the restorers, the PFD and the pump, for 20 fixed seeds. Each seed is taken at the VCTRL where its own pump charge a period is zero, so its restorer, PFD and pump offsets set the static error that lands on the wrap spacing P7 to P0. The line was sized for matching in two steps (stage and tap buffer fins doubled with the band loads and the follower, restorer input pair doubled on half its tail current), and the pump's replica became a full copy of its main source and sink, which halved the pump's share of the static error (a device-by-device sum of 10.9 ps sigma down to 5.2 ps at tt and 3.2 GHz, doc/attempts/phase_spacing.md). With every load of pt_dll on the seeded blocks, the worst spacing error misses the 4 ps of the specification at every point (README's results table). The record's analysis puts the limit at about nine times the line's area and four to five times the pump current, which together exceed the 3 mW power row.

## Interpolator and monitor

The interp bench runs pt_interp on the transistor tap lines of the locked line over all 128 codes, taken from the RTL decoder in Icarus, with the monitor sampler on CKOUT, and measures each CKOUT edge against the ideal straight line through code 0. The INL misses the 4 ps of the specification at most points (README's results table), most of it an offset of 1.3 to 5.2 ps between the odd and the even mux, because the two single-ended edges of a tap pair are skewed with a sign that alternates from tap to tap (doc/attempts/interpolator_inl.md).

The monitor bench sweeps 16 codes around the crossing with the input clock as the sampler's data, as pt_ctrl's sweep does, and compares the first code with ones against the crossing read from the waveforms. The transient has no noise, so two decisions a code stand for the 16 that pt_ctrl counts, and the bench checks that they agree. It misses the 2 codes of the specification at 3.2 GHz (README's results table), because pt_sampler_n decides 4.5 to 9.1 ps after its clock edge, which is two to three codes of a 3.2 GHz period (doc/failures/monitor-sampler-aperture.md).

## Lock

The loop bench fits the model from the block decks at its corner, chooses the band with the model's search, which applies the rule of pt_ctrl, and presets VCTRL where the fitted curve puts the line 8 % of a period short. The transient starts from the operating point of the bias and the pump, raises PDEN at cycle 3, and steps the input phase by T/16 once the loop has settled and held for 20 periods. The bandwidth is fitted to the settling within 5 % of a period from lock, and the step response is compared with the model on the same stimulus. The figures of every point are in the results table of the README.

![Lock transient at tt, 3.2 GHz](plots/lock_tt_3g2.png)

The plot is drawn by `python3 tools/plots.py lock` from the waveforms of the loop bench at tt and 3.2 GHz in run CI 31002c2 (schematic). The dip in D - T is the T/16 input phase step as the PFD sees it.

## Power

The power bench locks pt_dll on transistors at tt and 3.2 GHz from its own band search, with the pump live and one lane at code 0, and averages the supply current of each block over two whole CLKDIV cycles. It adds pt_ctrl, synthesised onto the kit's typical Liberty, simulated at gate level in Icarus through reset, search, lock and monitor sweeps, and read by OpenSTA with the activity of that run. doc/power.md gives each block's share against the power split of the plan. The total is in the README's results table.

## Model

The model (doc/model.md) is fitted at each corner from the block decks and closes pt_ctrl under cocotb in the model bench. It gives the bandwidth over the whole input range in the band that each frequency locks in, the lock time from reset over 123 start cases (searches from four PDEN phases and two start voltages, every band forced through BAND_OVR and through START_BAND, and rate changes), of which the cases with distinct model trajectories are counted, and the band and lock point of each frequency. The figures are in the results table of the README.

## Control logic layout

pt_ctrl goes through the stock OpenROAD flow on the asap7 platform with CLKDIV at 400 MHz, repaired and timed at the slow and fast Liberty corners with a 5 % derate (doc/flow.md). Its slack and routing figures are in the results table of the README.

## Known limits of this design

The rows not met and the parts not built are listed in signoff/pending with their reasons, and each design failure met so far has a note in doc/failures.
