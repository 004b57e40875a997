# Random jitter

ngspice has no periodic noise analysis, and its devices are silent in a transient. The random jitter and phase noise of parade-tap are therefore estimates: the edge shift that a small charge on a node causes is simulated in a transient of the line at lock, the noise current into the same node is simulated with `.noise` on a copy of the block held at the bias points of the cycle, and the two are combined. No figure here is a jitter measured in a transient.

The reference clock's own jitter passes the DLL unfiltered to every phase, because each phase is the input edge delayed. The figures below are the jitter that parade-tap adds to that of the input, at P8 (the 360° tap) and at CKOUT (a lane's interpolator output).

## Running the estimate

The estimate runs outside CI as `make noise`. It runs `tools/noise_estimate.py point` through signoff with the configuration `tools/noise.toml`, which adds a bench `noise` to the sign-off configuration, so the corner and its header come from signoff. It then writes the figures of that run between the markers below and draws `doc/plots/phase_noise_by_source.png` with `tools/noise_estimate.py report`.

At tt both input frequencies run, which takes about 17 core-minutes (483 s at 3.2 GHz and 538 s at 2.4 GHz, 445 s and 469 s of them in the kick transient). The slow and fast corners add about 8 minutes a point, so they are not part of the target. You can run them at 3.2 GHz with

    signoff sim tools/noise.toml noise --corner ss_cold,ff_hot --at fin_ghz=3.2 -j 1 --out build/noise/corners
    python3 tools/noise_estimate.py report build/noise/tt build/noise/corners --command "make noise" --command "signoff sim tools/noise.toml noise --corner ss_cold,ff_hot --at fin_ghz=3.2 -j 1 --out build/noise/corners"

The loop bandwidth and the PFD overlap are arguments of the bench command, each named with the run it comes from, because no bench reads a stored result. The bandwidths are `loop.bandwidth_mhz` of the loop bench on transistors, and the overlaps are `overlap_ps` of the model bench's phase detector deck, both from the CI run of commit def897e. When the loop or the pump changes, you must update both in `tools/noise.toml`.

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

A `.noise` analysis without KLU (which breaks it) runs on copies of each block, held by sources at the bias points of the kicks. Each kicked node is held by a 0 V source whose current is the noise output, so the result is the noise current into that node.

- One line stage, its inputs, its complement output and VREG held at the quiet copy's levels at the middle of each P4 kick in turn (`alter` steps the sources between analyses).
- One interpolator with its own pt_bias, every tap and the complement summing node held at the quiet copy's levels at the middle of each summing-node kick in turn.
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

## What failed

The first run held one block copy for each bias point in the noise decks, and the interpolator deck ran for over 5 minutes without finishing, because every analysis carried all 24 copies. The decks now hold one copy and step its sources (see the failure note on the interpolator noise deck).

## Results

The added random jitter is 0.68 to 0.81 ps RMS at P8 and 0.64 to 0.83 ps at CKOUT over the four points run, all at commit 188900f, with the pump's tracking reference and the loop bandwidths of CI def897e. The line stages dominate at P8, because their low overdrive gives slow edges that integrate noise over a long window, and the interpolator's summing node dominates at CKOUT, because its 3 kΩ and 40 fF load holds a kick over the next edges. The pump and the regulator add little, since the loop low-passes the pump and the follower's pole and the loop's high-pass confine VREG.

<!-- noise figures: begin -->

Every figure below is an estimate from schematic kick sensitivities and `.noise`, not a jitter measured in transient. The runs:

| Run folder | Command |
|---|---|
| `/tmp/pt/noise/def897e/tt` | `signoff sim tools/noise.toml noise --corner tt --at fin_ghz=2.4,3.2 -j 2 --out /tmp/pt/noise/def897e/tt` |
| `/tmp/pt/noise/def897e/corners` | `signoff sim tools/noise.toml noise --corner ss_cold,ff_hot --at fin_ghz=3.2 -j 2 --out /tmp/pt/noise/def897e/corners` |

| Point | Commit | Band | VCTRL (V) | VREG (V) | Loop bandwidth (MHz) | Pump overlap (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 3.2 GHz | 188900f | 1 | 0.5386 | 0.3241 | 104.50 | 24.63 | 468 |
| tt, 2.4 GHz | 188900f | 2 | 0.5370 | 0.3233 | 101.70 | 24.63 | 479 |
| ss_cold, 3.2 GHz | 188900f | 0 | 0.5682 | 0.3305 | 78.34 | 27.29 | 492 |
| ff_hot, 3.2 GHz | 188900f | 3 | 0.4943 | 0.3102 | 101.40 | 23.28 | 478 |

RMS jitter added from 1 MHz to half the input frequency (fs):

| Point | Output | line stages D1 to D8 | lead-in stages L1, L2, D0 | regulator (follower and bleeder) on VREG | pump on C_loop | interpolator summing node | Total |
|---|---|---|---|---|---|---|---|
| tt, 3.2 GHz | P8 | 558.1 | 359.8 | 76.8 | 111.8 |  | 677.7 |
| tt, 3.2 GHz | CKOUT |  | 359.8 | 29.3 | 29.6 | 604.1 | 704.4 |
| tt, 2.4 GHz | P8 | 661.8 | 433.3 | 92.6 | 130.8 |  | 807.1 |
| tt, 2.4 GHz | CKOUT |  | 433.3 | 29.8 | 31.1 | 603.4 | 744.1 |
| ss_cold, 3.2 GHz | P8 | 590.0 | 375.5 | 87.3 | 127.6 |  | 716.3 |
| ss_cold, 3.2 GHz | CKOUT |  | 375.5 | 37.0 | 34.3 | 737.5 | 829.1 |
| ff_hot, 3.2 GHz | P8 | 562.4 | 362.0 | 65.2 | 109.6 |  | 680.9 |
| ff_hot, 3.2 GHz | CKOUT |  | 362.0 | 22.5 | 27.4 | 524.6 | 638.4 |

Sensitivities and noise levels:

| Point | Peak P8 shift per charge, P4 (ps/fC) | Sum of P8 shifts per charge, VREG (ps/fC) | Settled P8 shift per charge, C_loop (ps/fC) | Linearity at twice the charge (line, interp, VREG, C_loop) | Stage fast level, mean (A²/Hz) | Stage f_c, median (kHz) | Pump at half the input frequency (A²/Hz) |
|---|---|---|---|---|---|---|---|
| tt, 3.2 GHz | 8.487 | -1.052 | -2.506 | 1.000, 0.988, 1.001, 0.997 | 1.81e-23 | 15.9 | 5.71e-24 |
| tt, 2.4 GHz | 8.574 | -1.085 | -3.434 | 1.000, 1.017, 1.001, 0.997 | 1.89e-23 | 14.8 | 4.34e-24 |
| ss_cold, 3.2 GHz | 11.746 | -1.521 | -2.686 | 0.999, 1.008, 1.002, 0.997 | 1.12e-23 | 15 | 4.39e-24 |
| ff_hot, 3.2 GHz | 6.330 | -0.648 | -2.190 | 1.000, 0.978, 1.001, 0.998 | 3.01e-23 | 20.8 | 7.05e-24 |

![Phase noise by source](plots/phase_noise_by_source.png)

The plot shows the point tt, 3.2 GHz of the first run, with the same figures. `tools/noise_estimate.py report` writes both.

<!-- noise figures: end -->
