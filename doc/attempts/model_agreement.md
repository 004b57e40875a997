# Model agreement on the phase step

The loop bench compares the transistor loop with the model on the same stimulus: the same preset VCTRL, PDEN at cycle 3, and a late T/16 input phase step once the loop has settled. Each response is D - T per period after the step, less the mean of the 20 periods before it, and the figure is 100 × max |transistor - model| / max |transistor| over the periods the run keeps after the step. The specification's model agreement row allows 20 %. Every run below is at tt, and the transistor side is the schematic.

## Transistor response

The waveforms of the reference run show where the model fell short. The late input edge reaches P0 0.7 ps early and leaves the line 0.9 ps faster, because the line and the lead-in stages rested longer before it. The DEC pulse of the step ends on REF, and VCTRL falls 20 to 50 ps after that P0 edge. The edge launched at that P0 edge has left before VREG follows, so the line is longest two periods after the step. The lead-in stages also slow with VREG, so P0 arrives later and the PFD sees about a quarter less of the change than the line makes.

| Period after the step | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Transistor, 2.4 GHz (ps) | -1.75 | +2.93 | +4.35 | +3.84 | +2.92 | +2.45 | +1.79 |
| Transistor, 3.2 GHz (ps) | -1.82 | +1.01 | +2.17 | +2.43 | +2.02 | +1.63 | +1.18 |

## Attempts

| Attempt | What changed | 2.4 GHz | 3.2 GHz | Run |
|---|---|---|---|---|
| 0 | Reference model, VREG through one regulator pole, charge felt by the next edge in full | 135.4 % | 156.6 % | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt4 -j 2` |
| 1 | Edge kernels of the line and the lead-in, edge memory and the lead-in ratio from the edges deck, model recomputed on the reference run's preset | 17 % | 20 % | model only, on the fit of /tmp/pt/h6/fit0 with the edges deck of /tmp/pt/h6/edges1 |
| 2 | Edges deck with its input jump three periods later and its VCTRL step 13 ps after P0, memory of the edge in flight at the jump, band curves moved along VCTRL to the settled VREG | 13 % | 20 % | model only, /tmp/pt/h6/edges2 |
| 3 | Attempt 2 in the loop bench | 12.8 % | 28.6 % | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h6/loop1 -j 2` |
| 4 | Edges deck shortened to 21 periods (jump at edge 6, VCTRL step at edge 12), same kernels within 0.1 % | 12.89 % | 28.93 % | `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h6/loop2 -j 2` |
| 5 | Attempt 4 at every corner, loop and model benches | tt 12.9 %, ff_hot 38.5 %, ss_cold no figure | tt 28.9 %, ff_hot 33.4 %, ss_cold no figure | `signoff sim signoff/parade_tap.toml loop model -j 8 --out /tmp/pt/lead/t1_out` on commit 0540ec2 |

Attempts 1 and 2 recompute the model on the stimulus of the reference run and compare it with that run's transistor response. Attempt 3 is a full loop bench run, in which the loop bench places the preset and the step from the new model.

## Open at 3.2 GHz

The transistor run carries a ripple that repeats every CLKDIV cycle of eight periods (about 0.7 ps peak to peak at 2.4 GHz and 0.5 ps at 3.2 GHz in attempt 4), which the model does not have. The figure takes away only the mean of the 20 periods before the step, so the ripple stays in the transistor response. When the mean of each of the eight CLKDIV phases over the 24 periods before the step is taken away instead, the same runs of attempt 4 agree within 4.1 % at 2.4 GHz and 15.8 % at 3.2 GHz. This is not how the figure is defined, and the definition would have to change in the loop bench and the model guide together.

At 3.2 GHz the model's bandwidth rose from 65 to 72 MHz with the edge kernels, so the loop bench stepped the input at cycle 72 in place of 77. The transistor loop settles at 56 MHz, and D - T still moved from -0.49 to +0.21 ps over the 20 periods before the step. Its response then differed from the reference run's on the same netlist (-1.20 +0.92 +2.05 +1.91 +1.89 +1.49 +1.74 ps against -1.82 +1.01 +2.17 +2.43 +2.02 +1.63 +1.18 ps), while the model gave -1.78 +0.75 +2.12 +2.34 +2.16 +1.92 +1.68 ps in both. The peak at 3.2 GHz is only about 2 ps, so a 0.3 ps rms ripple of the transistor run is already 15 % of the figure. In the reference run the transistor also raised VCTRL about 1.4 times faster than the pump curves give for the same small errors, which suggests that the pump's gain for pulses of a few ps differs from its DC currents. A two-detector variant of the PFD deck, with FB 5 ps early on one pt_pfd and pt_cp and 5 ps late on the other (/tmp/pt/h6/pfdgain1), gave 1.34 times the DC sink current for DEC and 0.40 times the source current for INC, against the zero drift of the PFD deck. That zero drift had not settled within its nine cycles, and VCTRL sat at VDD - 0.2 V rather than at the lock point, so the figures were not put into the model. A deck that settles the pump at the lock VCTRL before it offsets FB would answer whether the gain for small pulses differs.

## Attempt 5 and where the model stands

Attempt 5 ran the loop and model benches of commit 0540ec2 at every corner (the run folder is no longer on this machine; the figures here were copied from its report). The edges deck held band 3 at VDD - 0.13 V, and at ss_cold band 3 is already longer than the 2.4 GHz tuning period there, so the deck's `next_edge` measurement fell out of its interval and the fit, and with it the model and loop benches, stopped at ss_cold. At ff_hot the edge-kernel model gave bw_min 105.9 MHz and bw_max 166.2 MHz, against 107.2 MHz from the reference model and 145.5 MHz from the transistor loop at 2.4 GHz (band 3). The model bandwidth high row was met with the reference model, so with the edge-kernel model it would be missed at ff_hot, and the C_loop fault aimed at that row could no longer be told apart from the design. At tt the edge-kernel model gave 72.0 to 100.9 MHz.

The edge-kernel model was taken out again (reverts of commits 703021b and 0fba80a), so that the model, loop and fault benches run at every corner as they did in the sign-off run of f5ea04d. The reference model therefore stays in use with its 118 to 160 % agreement, and its bw_max at ff_hot (107.2 MHz) is below the 145.5 MHz of the transistor loop there; the model bandwidth rows at ff_hot rest on that model. The edge-kernel model comes back when the corners are closed, with two things it still needs: an operating point for the edges deck in the band whose delay reaches the tuning period at the corner (a first change, which picks the slowest such band from the line deck, was written and not run), and a band 3 pump current at ff_hot that brings its bandwidth under the limit in both the model and the transistor loop.
