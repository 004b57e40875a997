# CAL_FAIL could be low in the FAILED state

## What failed

pt_ctrl kept CAL_FAIL in a flip-flop of its own, set in the same step that moved the sequencer to FAILED. Both were written from one decision that read RAILHI and RAILLO directly, so a flag changing at the clock edge could set the two state bits and leave the separate flip-flop clear. The logic then parked in FAILED, with PRESET and PDEN low, while CAL_FAIL and the STATUS bit read 0.

## Cause

One fact was held in two places. The flags were not synchronised (see the failure note on the flags), and any later edit that set one without the other would have had the same effect.

## Fix

CAL_FAIL and PDEN are now decoded from the state, like PRESET, so exactly one of the three is high in every cycle. The logic bench checks this rule in every cycle of every case. On a copy of the RTL with a separate failed flip-flop set only at the end of a search, the case raillo_flicker failed with all three low from cycle 100, and above_range failed the same way.
