# Loop bench finds no preset 8 % short at ss and 125 C

## What failed

At the crossing of ss models, 0.665 V and 125 C, the loop bench stopped after its model fit at both input rates with "band 2 cannot start 8% short of the period below VH" (2.4 GHz) and the same for band 1 (3.2 GHz), so lock_all and every other loop row had no figure there (`python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, runs ss_hot/loop_2.4 and ss_hot/loop_3.2, commit f72c143).

## Cause

The search rule accepts the slowest band whose lock point lies above the search threshold, so the lock sits near the top of the window. At this crossing band 2 at VH (0.605 V) gave 386.2 ps on the line deck against the 416.7 ps period, only 7.3 % short, and the bench placed its start PRESET_SHORT (8 %) short of the period. The IP itself starts where PRESET holds VCTRL (0.600 V at this crossing on the cloop deck), which is still short of the period.

## Fix

Where no VCTRL below VH gives the 8 % start, the bench starts at the fitted preset level, as the IP does, and stops only if the line is not short of the period there or the preset lies outside the lock point and VH. The judged corners never take this branch (their starts were all found below VH), so their figures do not move.
