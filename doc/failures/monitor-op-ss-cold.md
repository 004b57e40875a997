# Monitor bench stops at its operating point at ss_cold

## What failed

At ss_cold the monitor bench stopped in its first run (the probe at code 0) with "Transient op failed, timestep too small", at 2.4 and at 3.2 GHz, so monitor_agreement has no figure there. The same deck ran at tt and ff_hot.

## Cause

The deck holds pt_sampler_n with CK and CKB on its inputs and CKOUT on its clock. Its latch and the precharged nodes give the operating point several solutions, and at ss_cold neither gmin nor source stepping finds one. The interpolator block deck met the same sampler at ss_cold and loads CKOUT with gates in its place. The monitor bench cannot do that, because the sampler is what it measures.

## Fix

Not fixed yet. The loop bench starts pt_dll, which holds the same sampler, from a separate operating point of bias and pump and `uic`. The monitor bench can do the same: an operating point without the sampler, then the transient from those node voltages with the sampler nodes set to their precharge levels.
