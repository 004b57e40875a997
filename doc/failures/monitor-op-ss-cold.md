# Monitor bench stops at its operating point at ss_cold

## What failed

At ss_cold the monitor bench stopped in its first run (the probe at code 0) with "Transient op failed, timestep too small", at 2.4 and at 3.2 GHz, so monitor_agreement has no figure there. The same deck ran at tt and ff_hot.

With the retry described under Fix in the bench, both ss_cold points still fail at the probe (VREG 0.3051 V at 2.4 GHz and 0.3314 V at 3.2 GHz), with every set of options at a 3 ps and at a 2 ps step.

## Cause

The deck holds pt_sampler_n with CK and CKB on its inputs and CKOUT on its clock. Its latch and the precharged nodes give the operating point several solutions, and at ss_cold neither gmin nor source stepping finds one. The interpolator block deck met the same sampler at ss_cold and loads CKOUT with gates in its place. The monitor bench cannot do that, because the sampler is what it measures.

## Fix

Not fixed. The monitor bench now tries its operating point with the plain options first and then with the shunt sets of the lock search (rshunt 1e10, then 1e8, then 1e9 with gmin 1e-11), and it repeats a run that aborts at a 3 ps step at 2 ps. The following was tried on the ss_cold 2.4 GHz probe deck (code 0, five periods):

| Change | VREG (V) | Result |
|---|---|---|
| rshunt 1e10 | 0.3052 | converged, CKOUT toggles |
| rshunt 1e10, then 1e8, then 1e9 with gmin 1e-11, at a 3 ps and at a 2 ps step | 0.3051 | every set fails with "Transient op failed, timestep too small" |
| `.nodeset` on MON, MONB and the latch nodes of the sampler | 0.3052 | fails, the solver reports trouble at CKIN |
| `uic` from 0 V on every node | 0.3052 | runs, but CKOUT stays at 0 V at tt and at ss_cold |
| `optran 1 1 1 5p 1n 0` | 0.3052 | the transient operating point converges, CKOUT toggles at tt (code 0 edge 194.5 ps after CK against 194.0 ps before) but stays at 0 V at ss_cold |

The shunt result therefore turns on a millivolt of VREG, and the operating points found without the shunt put the interpolator into a state that never switches. The next step is the one the loop bench uses: an operating point of the deck without pt_sampler_n, then the transient with `uic` from those node voltages and the sampler nodes set to their precharge levels (Q1 and B1 at VDD, the latch nodes OP and ON high). Note that a run whose CKOUT never toggles fails the bench with "no CKOUT edge", so it cannot pass silently.

That step is now in both benches of the lane: the operating point is solved without pt_sampler_n (and without pt_div8 and pt_ckdet on CK), and the transient starts from it with `uic` and the sampler at its precharge levels. The monitor bench gives a figure at both ss_cold points (1.94 codes at 2.4 GHz and 2.15 codes at 3.2 GHz, `signoff sim benches/outside_ci.toml monitor --corner ss_cold --at fin_ghz=F -j 1` at 114b93c, schematic).
