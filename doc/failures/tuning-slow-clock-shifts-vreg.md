# A slower tuning clock moves the band curve in VCTRL

## What failed

In a development run of the tuning bench at tt, bands 1 to 3 were clocked at 1.25, 1.35 and 0.55 GHz so that their lines passed edges at the bottom of the sweep, and their curves were used as measured. At VH, band 3 at 0.55 GHz gave a VREG of 0.4609 V and a line delay of 245 ps, where the same band at 2.4 GHz gives 0.4057 V and 293 ps. The overlap and the window low end came out optimistic, and band 3 stayed above the RAILLO threshold at the bottom of its sweep (`signoff sim signoff/parade_tap.toml tuning --corner tt`, schematic, run not kept).

## Cause

The line current is proportional to the clock frequency, and the follower runs in weak inversion, so its V_GS falls by about n kT/q ln(f_2.4 / f) with n near 1.5. At the same VREG the delay barely depends on the clock (within 3 % in the run above), so the whole error is in VREG against VCTRL.

## Fix

A band that runs on a slower clock first holds VH for one step at 2.4 GHz and then for one step at its own clock. The rise of VREG between those two steps is added to every VCTRL of its sweep, which refers the curve to the line current at 2.4 GHz. The bench prints the shift of each band and the delay at VH at both clocks, so that the correction can be checked at every run.

The bench that carried this fix was taken out again. Attempt 4 of the band_overlap record replaces the shift with a held VREG: a slow band's steps run with VREG set by a source to the value that the follower fit of the 2.4 GHz steps gives, so the follower never settles on the slow clock.
