# Loop bandwidth at the passive crossings at the other input rate

## What failed

The locked rows lock_crossed_fast and lock_crossed_slow judge the passive crossings at one input rate each (2.4 GHz and 3.2 GHz). At the other rate the loop locked, but its bandwidth missed as well. At ss_cold with rspread = cspread = 0.8 and 3.2 GHz the settling was too fast to fit ("only 3 samples above the floor"), at a model bandwidth of 226.5 MHz. At ff_hot with both spreads at 1.2 and 2.4 GHz it was 27.76 MHz against the specification's 60 MHz. The model bench gives 226.5 to 332 MHz and 23.8 to 32.1 MHz over the input range at these two crossings. Runs: `python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, ss_cold_fast_passives/loop_3.2, ff_hot_slow_passives/loop_2.4 and the model runs of both cases.

## Cause

The same as lock_crossed_fast and lock_crossed_slow (design review G1): the pump current follows V_GS/R while the loop capacitor follows cspread, so the loop gain goes as 1/(R C) over the whole input range, not only at the rate that the locked rows judge.

## Fix

The pump reference that follows C_loop and the input rate, as for the locked rows.
