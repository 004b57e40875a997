# One rail sample after lock parked the logic

## What failed

In TRACKING, pt_ctrl entered FAILED on a single synchronised RAILLO in band 3 or RAILHI in band 0, and restarted the search on a single RAILHI in bands 1 to 3, while a loss of lock needed lol_checks bad checks in a row. At ff_hot and 2.4 GHz band 3 locks about 24 mV above VREFLO, and the rail comparators have 8 to 10 mV of offset sigma with ripple on the ladder, so a part slightly out could calibrate on a quiet supply and park at the first ripple peak. No logic case covered it. The band-3 half of raillo_flicker flickered RAILLO from reset, so the search's own reading of RAILLO at the end of its window parked the logic whether the tracking rule was there or not.

Run on a copy of that rule with the cases that now cover it (`simulate` in benches/cocotb/simulate.py, model fitted at tt), four cases failed:

| Case | Message |
|---|---|
| raillo_flicker | CAL_FAIL in cycle 183, before RAILLO had been raised for 4 checks in a row |
| raillo_band3 | CAL_FAIL and band 0 in cycle 183 with RAILLO and RAILHI in bursts under 4 checks |
| railhi_band0 | CAL_FAIL and band 0 in cycle 183 with RAILHI in bursts under 4 checks |
| railhi_restart | LOL, PRESET and band 0 in cycle 219 with RAILHI in bursts under 4 checks in band 1 |

## Cause

The rail rules were written as conditions on one check, ahead of the count of bad checks, so they bypassed the filtering that the loss-of-lock rule has.

## Fix

Every rail rule after lock now passes through the loss-of-lock count. A rail flag makes the check bad. When a run of bad checks reaches lol_checks, the logic enters FAILED if the band's fail rail was raised in every check of the run, and restarts the search otherwise. One flip-flop (rail_only) records whether the run so far holds only fail-rail checks. The search keeps its single reading at the end of its window. The reasons for the count and the cases that cover the rule are in doc/control.md.
