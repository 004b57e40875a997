# Spacing bench finds no operating point with the full loads

## What failed

The spacing bench was given the loads that pt_dll puts on its seeded blocks: the logic clock divider, the clock-loss detector and the monitor sampler on CK, the alive and FB dividers on REF and FB, and the three rail samplers on VREG and on the filtered VCTRL. At tt and 3.2 GHz the band staircase then found its operating point only with the second set of solver options (1e8 Ω shunts, gmin 1e-11), and the first cold run at the band's lock guess found none with any of three sets (1e9, 1e8 with gmin 1e-11, and 1e10 Ω shunts), so the bench stopped before its first seed. The run was `signoff sim benches/outside_ci.toml spacing --corner tt --at fin_ghz=3.2 -j 1`.

## Cause

The dividers' flops, the detector and the samplers have no node that leakage defines while the clock stands still, in the same way as the PFD flops. The cold runs of the bench also fix VREG through `.ic` and guess the pump and bias nodes, which leaves even less room to the solver. The monitor bench met the same problem with the sampler on CKOUT.

## Fix

A cold run now solves its operating point on the deck without the three dividers, the detector and the four samplers, in a transient of one 2 ps step that keeps the `.ic` on VREG and the guesses for the pump and bias nodes. The full deck then holds every node at those voltages through `.ic` and starts the loads at rest:

| Load | Start |
|---|---|
| Monitor sampler and the two rail samplers on VCTRL (pt_sampler_n) | Precharge, with Q low |
| Rail sampler on VREG (pt_sampler) | Reset, with Q high |
| Dividers (pt_div8) | Every toggle stage holding Q low for its clock's level, CLKDIV low |
| Clock-loss detector (pt_ckdet) | Both ramps cleared, CKLOSS low |
| Rail filter nodes | At VCTRL |

With every node held, the operating point of the full deck converges without gmin stepping. Warm runs start from the state of the nominal run as before, which now contains the loads, and their filter nodes are set to the run's VCTRL.

A start with `uic`, as in the lane benches, was tried first. It ran, but the device-internal nodes then start at 0 V, and the pump's replica amplifier was still slewing when the nominal state was taken. Every warm run started from that state needed gmin stepping and took 10 to 15 s instead of 5 s. Filter nodes started at 0 V are a second hazard, because their 10 ns settling flows through the VCTRL source and is read as pump charge (-0.520 fC against -0.261 fC at the nominal lock at tt and 3.2 GHz).

At tt and 3.2 GHz the nominal lock moved from a restored D - T of -4.14 ps and a pump charge of -0.261 fC to -4.67 ps and -0.287 fC with the loads, and the band staircase moved by at most 0.4 ps. The figures of the bench with the loads are in phase_spacing, under Full loads of pt_dll.
