# Bands 0 and 1 do not overlap at ss and 125 C within the search windows

## What failed

At the crossing of ss models, 0.665 V and 125 °C, band_overlap is -1.01 % against at least 10 % (`signoff sim signoff/parade_tap.toml tuning --corner ss_cold --at temp=125 -j 1 --out /tmp/pt/tunefix/ss_hot`, commit 89b89c7, schematic). range_low (0.9528 GHz) and range_high (5.8494 GHz) are met there.

## Cause

The miss is between bands 0 and 1. Band 0 reaches only 265.2 ps at the search threshold VREFSR, while band 1 is already 267.2 ps at VH, so a delay between the two is accepted in neither band's window. The other pairs overlap by 14.7 and 24.9 %. At ss_cold, the judged corner with the same models, the least overlap is 34.92 %. Why the heat closes the gap between bands 0 and 1 was not analysed further.

## Fix

None yet. It belongs with the band overlap work at ff_hot (doc/attempts/band_overlap.md): a search threshold placed lower in the window, or a smaller first band step, must hold both ends of the temperature range.
