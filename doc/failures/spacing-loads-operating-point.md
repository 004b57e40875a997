# Spacing bench finds no operating point with the full loads

## What failed

The spacing bench was given the loads that pt_dll puts on its seeded blocks: the logic clock divider, the clock-loss detector and the monitor sampler on CK, the alive and FB dividers on REF and FB, and the three rail samplers on VREG and on the filtered VCTRL. At tt and 3.2 GHz the band staircase then found its operating point only with the second set of solver options (1e8 Ω shunts, gmin 1e-11), and the first cold run at the band's lock guess found none with any of three sets (1e9, 1e8 with gmin 1e-11, and 1e10 Ω shunts), so the bench stopped before its first seed. The run was `signoff sim benches/outside_ci.toml spacing --corner tt --at fin_ghz=3.2 -j 1`.

## Cause

The dividers' flops, the detector and the samplers have no node that leakage defines while the clock stands still, in the same way as the PFD flops. The cold runs of the bench also fix VREG through `.ic` and guess the pump and bias nodes, which leaves even less room to the solver. The monitor bench met the same problem with the sampler on CKOUT.

## Fix

Not made yet. The bench stays on its earlier loads (restorers, harmonic samplers and lane interpolator on the line, the ladder, PFD and pump). The way that the monitor bench took should serve here too: find the operating point without the divider and the detector, then start the transient from it with `uic` and let the loads start from rest.
