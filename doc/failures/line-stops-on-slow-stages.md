# Line stops well before a stage reaches half a period

## What failed

In the tuning bench at tt with a 2.8 GHz input, band 1 measured a line delay of 494 ps at VCTRL 0.465 V (62 ps a stage, VREG 0.267 V). One step lower, at VCTRL 0.44 V (VREG 0.250 V), P8 stopped toggling while P0 kept running. The first run of the bench read the lost edges as a delay one period too long before the pairing check was added.

## Cause

At low VREG the stage output ramps over several stage delays, and the cross-coupled keepers slow the ramp further. Once a stage needs more than about a sixth of the period, each output no longer completes its swing within half a period, the swing shrinks from tap to tap and the keepers finally hold the last taps. The limit is therefore far below the half period that the harmonic table assumes.

## Fix

The tuning bench counts the P0 and P8 crossings of every step and ends a curve at the first step where they disagree. A band whose curve ends above the window low end is measured again from its last good step at half the clock frequency, at most twice. The design itself is unchanged in this first cut. Note that the loop never runs in this region at lock, because a locked stage takes exactly an eighth of the period, but the line delays that the harmonic table lists for 2T to 4T cannot occur.
