# Random jitter

ngspice has no periodic noise analysis, and its devices are silent in a transient. The random jitter and phase noise of parade-tap are therefore estimates: the edge shift that a small charge on a node causes is simulated in a transient of the line at lock, the noise current into the same node is simulated with `.noise` on a copy of the block held at the bias points of the cycle, and the two are combined. No figure here is a jitter measured in a transient.

The reference clock's own jitter passes the DLL unfiltered to every phase, because each phase is the input edge delayed. The figures below are the jitter that parade-tap adds to that of the input, at P8 (the 360° tap) and at CKOUT (a lane's interpolator output).

## Running the estimate

The estimate runs outside CI as `make noise`. It runs `tools/noise_estimate.py point` through signoff with the configuration `tools/noise.toml`, which adds a bench `noise` to the sign-off configuration, so the corner and its header come from signoff. It then writes the figures of that run between the markers below and draws `doc/plots/phase_noise_by_source.png` with `tools/noise_estimate.py report`.

The loop bandwidth and the PFD overlap are arguments of the bench command, each named with the run it comes from, because no bench reads a stored result. The bandwidths are `loop.bandwidth_mhz` of the loop bench on transistors, and the overlaps are `overlap_ps` of the model bench's phase detector deck, both from the CI run of commit 31002c2. When the loop or the pump changes, you must update both in `tools/noise.toml`.

Each point prints its progress, a `note:` line with the jitter by source, and `rj_p8_fs`, `rj_ckout_fs` and `cpu_s`. It fails when a run fails, when a waveform or a noise file is missing or cannot be read, when the kicked and quiet copies lose their pairing, or when the kicks at twice the charge do not move the edges twice as far (within 20 %).

## Method

Every point first finds its lock point (band and VCTRL) with the project's lock search, in its own run.

### Sensitivities

One transient holds three copies of the input buffer, bias, regulator, line with every tap load, pump and lane interpolator at code 0, all driven by one input clock. In each copy, C_loop starts at the lock VCTRL through `.ic`, and the pump stays idle. No source holds VCTRL, VREG or a bias after time zero. The first copy is quiet, the second receives current kicks (trapezoids of 1 ps edges and a 2 ps top) and the third receives the same kicks at twice the charge. The run uses trap integration with a maximum step of 1/200 of the period and starts its kicks 1.1 ns after the first edge.

| Node | Charge | Kicks | Edges read after each kick |
|---|---|---|---|
| P4 (output of stage D4) | 20 aC | 24, one a cycle, stepped by T/24 over the cycle | first rising and first falling P8 edge |
| Interpolator summing node (OUTP) | 60 aC | the same 24, in the same cycles | first rising and first falling CKOUT edge |
| VREG | 0.7 fC | 3, four cycles apart, stepped by T/3 | four rising edges of P8 and of CKOUT |
| VCTRL on C_loop | 0.5 fC | 1, after the others | six rising edges, of which the last two give the settled shift |

A line node carries at least 6.8 fF of drawn capacitance in band 1 besides the gates and wiring of its loads, so 20 aC is under 0.5 % of its C·VDD. The summing node carries 40 fF (0.2 %), and VREG and C_loop 1 pF each (0.1 % and 0.07 %). The shift of an edge is its time in the kicked copy less its time in the quiet copy, so a later edge is a positive shift. Shifts are read per unit charge. A kick on a line node moves only the edge passing through that node, because a DLL does not recirculate its edges, while a kick on VCTRL persists until the loop removes it.

### Noise currents

A `.noise` analysis without KLU runs on copies of each block, held by sources at the bias points of the kicks. Each kicked node is held by a 0 V source whose current is the noise output, so the result is the noise current into that node.

- The line stage is copied once for each P4 kick, with its inputs, its complement output and VREG held at the quiet copy's levels at the middle of the kick.
- The interpolator is copied once for each summing-node kick, with its own pt_bias and every tap held at the quiet copy's level.
- pt_reg is held at the lock VCTRL and VREG with its own pt_bias, and pt_cp is held at the lock VCTRL with both switches off and with both on.

The noise is read at two points a decade from 100 kHz to 10 GHz. The level at 10 GHz is the fast part, device noise that folds into the band from every harmonic of the clock. The rest of the spectrum, read on the offset grid, is the slow part (flicker, and bias noise behind its decoupling). The line stage's spectrum is also fitted to S_w (1 + f_c/f) up to 10 MHz, and its corner is listed below.

### Combination

For a source with shifts h_m(τ) per unit charge (edge m after a kick at time τ in the cycle), a fast level S(τ) and a slow part S_slow(τ, f), the one-sided edge-jitter PSD at offset f is

    H(τ, f) = Σ_m h_m(τ) exp(-j2π f m T)
    S_t(f) = T² ⟨S(τ) |H(τ, f)|²⟩ + T² |⟨sqrt(S_slow(τ, f)) H(τ, f)⟩|²

where ⟨⟩ is the mean over the kicks spread evenly over the cycle. The fast part averages the power over the cycle, because the charge of each part of a cycle is independent, while the slow part is coherent over the cycle. A pseudo-differential stage counts once with both its rising and falling kicks, because the true node's falling kicks stand for the complement node's rising ones. The C_loop source uses the settled shift g per unit charge and the first-order loop, S_t(f) = g² S_pump(f) / ((2πf)² + (2π f_bw)²), where the pump's noise current counts its on state with the overlap's duty (the slow part with its square) and its idle state always.

| Source | Counted | Loop |
|---|---|---|
| Line stages D1 to D8 | 8 stages, P4's sensitivity and noise | first-order high-pass at f_bw, at P8 |
| Lead-in stages L1, L2 and D0 | 3 stages, P4's sensitivity and noise | none, at P8 and at CKOUT alike |
| Regulator on VREG | 1 node | first-order high-pass at f_bw |
| Pump on C_loop | 1 node | low-pass of the held charge |
| Interpolator summing node | 1 stage (OUTP and OUTN) | none, at CKOUT |

The lead-in moves P0 and P8 alike, so the phase detector does not see it, and CKOUT at code 0 follows P0. The phase noise is L(f) = (2π f_in)² S_t(f) / 2, and the RMS jitter is the square root of S_t integrated from 1 MHz to half the input frequency.

## What the estimate leaves out

- The input buffer, the tap buffers, the restorers, the samplers, pt_bias of the line and the interpolator's output comparator.
- The PFD's own noise, and any pump current beyond the overlap (the static phase error lengthens one pulse a little).
- The noise of the lead-in stages is taken from D4's kicks and bias points, although L1 and L2 carry no tap loads.
- Correlation between sources, and the small share of the loop's correction of line noise that reaches P0.
- A kick is a charge from ground, so on a line node the part of it that flows on into VREG counts as well, whereas a PMOS's noise current returns through VREG. This adds a floor of about 1 ps/fC to the line node's sensitivity outside its transitions and overstates the line sources slightly.
- The noise currents into OUTP and OUTN of the summing node are taken as independent. The tail current's noise, which the pair shares between them, is therefore counted on each, which overstates the interpolator's figure.
- Supply and substrate noise, and the reference clock's jitter.

## Results

<!-- noise figures: begin -->
<!-- noise figures: end -->
