# Tuning window low end read where the line had stopped

## What failed

The tuning bench before attempt 4 of band_overlap took VL as the highest VCTRL at which any band's VREG reached VREG_LO, read from every step of the 2.4 GHz sweeps. At tt the lines of bands 1 to 3 pass no settled edge pair from 0.430, 0.465 and 0.500 V down, so their lowest steps came from lines that drew little current, and the bench gave VL = 0.4378 V (`signoff sim signoff/parade_tap.toml tuning --corner tt`, schematic, on commit 0feb95b). The same sweeps, read on the running steps of every band, put band 3 at VREG_LO at 0.4602 V.

## Cause

A line that passes no edges draws almost no current, so the follower needs less V_GS and VREG sits higher at the same VCTRL. VREG then reaches VREG_LO at a lower VCTRL than it does with the line running on the 2.4 GHz clock. Band 3 loads the follower most and should set VL, but its running steps ended above VREG_LO, so a lower band set VL instead, and the window came out about 22 mV too wide at tt.

## Fix

A band's VREG_LO point is read on its running steps where they reach VREG_LO. Otherwise it is read on a fit of the follower to the running steps of all four bands, V_GS = a_band + b ln(VREG), with one offset a band and one slope. On the bench of attempt 4 the fit holds every running step within 1.0 mV at tt and 0.6 mV at ss_cold, and the window at tt ends at 0.4588 V.
