# Derate read back just under 5 %

## What failed

The first timing step read the late derate back as 1.0499998 and the early one as 0.9500001 (ratios of register output arrivals with and without the derate, fast corner of /tmp/pt/flow/run3). Taken as it was, derate_pct would have been 4.99998 and would have missed flow_derate (at least 5 %).

## Cause

OpenSTA keeps delays and arrivals in single precision, so the ratio of two arrivals is good to a few parts in 10^7 and no better.

## Fix

The bench rounds derate_pct to 0.001 %, a hundred times coarser than that error and far finer than any derate that a constraint would set. A derate on cell delays alone, or one of 4.9 %, still reads below 5.
