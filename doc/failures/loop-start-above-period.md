# Loop preset from a 2.8 GHz tuning curve started above one period

## What failed

The first closed loop at tt and 3.2 GHz was preset to the VCTRL at which the tuning bench (clocked at 2.8 GHz) gave a line delay of 0.88 T. In the loop the delay at that VCTRL was T + 3 ps, so the PFD, which arms on FB, paired each FB edge with the REF edge after next and drove the line to its longest delay.

## Cause

At 3.2 GHz the line draws more current than at 2.8 GHz, so the follower's V_GS is larger and VREG lower, and the interpolator loads were missing from that tuning run. The delay at a given VCTRL was longer than the curve said.

## Fix

The loop bench measures its own band curve at the input frequency, with the same cell loads as the loop, before it chooses the band and the preset.
