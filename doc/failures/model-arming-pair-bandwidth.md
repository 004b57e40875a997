# Model bandwidth run stopped by the arming pair

## What failed

After the PFD's arming pair was made to never slip, the model bench test on the committed parameter set (tests/test_model_bench.py, bandwidth figures of the case) failed with "the model line stopped at 2.600 GHz in band 0".

## Cause

`model_bandwidth` starts the model at its lock point with PDEN high from the first period. The lock point leaves D slightly above T, so the first FB edge comes just after a REF edge. The arming pair now takes the next REF edge, as pt_pfd does, and DEC is held for nearly a whole period. At the case's pump current that pulled VCTRL down far enough to stop the line.

## Fix

The bandwidth run starts with the PFD already armed at the lock point (`Loop.start_armed`), as in a loop that has held lock, and the arming pair stays in every run that starts with PDEN low. The bench gave the same bandwidths as before at tt (84.3 to 103.5 MHz on commit 5088c83).
