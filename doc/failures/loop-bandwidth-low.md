# Loop bandwidth of the first cut was 44 to 60 MHz

## What failed

The first closed loop at tt used the pump at 31.8 µA (ICP = 01). The error after the preset decayed by 0.917 a cycle at 3.2 GHz and 0.855 a cycle at 2.4 GHz, which is 44 and 60 MHz, against the specification's 60 to 120 MHz.

## Cause

The line's S = d ln D / dVCTRL at the lock points is 8 to 10 /V at tt (tuning bench), against the 13 to 19 /V that the plan estimated from the model cards, and the pump current was sized for the plan's S.

## Fix

The pump current was raised 1.75 times, to 46, 56, 66 and 76 µA for ICP = 00 to 11 (cp_currents.py at tt, mismatch under 0.9 %), and the PFD's pump drivers were widened from 4 to 6 fins for the larger switches.
