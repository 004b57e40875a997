# KLU found no operating point in the pump decks at ss_cold

## What failed

With `klu` added to the options of every transistor deck, the loop bench at ss_cold and 3.2 GHz stopped in its model fit with `pump: Error: Transient op failed, timestep too small`, and with the pump deck back on the default solver it stopped the same way in the cloop deck (`signoff sim signoff/parade_tap.toml loop --corner ss_cold --at fin_ghz=3.2 -j 1`, run folders /tmp/pt/coord/kluv/loop_ss32 and loop_ss32b, and the model bench in /tmp/pt/coord/kluv/model_ss). The same decks ran with KLU at ss_cold with both passive spreads at 0.8, and the tuning bench at ss_cold and the monitor bench at ss_cold and 2.4 GHz ran with KLU and gave the figures of the CI run of 03d588a (49.45 % overlap, 4.4709 GHz, 1.941 codes).

## Cause

Both decks hold pt_cp with its replica loop at ss_cold, whose operating point already needed raised iteration limits on the default solver. KLU orders the matrix differently and did not reach it in the same iterations.

## Fix

The pump and cloop decks stay on the default solver. Every other deck asks for KLU, and `parade_tap.spice.run` reruns a deck once without KLU when the run stops at its operating point or with a time step too small, with a note in the bench log. A ripple run at tt and 3.2 GHz gave the same added jitter with either solver (1.401150 and 1.401149 ps) in 137 s against 180 s of CPU.
