# Loop band search finds no band at ff_hot

## What failed

In `signoff run signoff/parade_tap.toml`, the loop bench at ff_hot swept each band from VH (0.675 V) down to 0.465 V and measured line delays of 79 to 316 ps over all four bands at 2.4 GHz, so no band reached the 417 ps period and the bench printed no figure. The tuning bench at ff_hot, which sweeps down to 0.36 V, found the window low end at 0.407 V and a lowest frequency of 2.24 GHz, so the bands do cover the period there.

## Cause

The follower's V_GS is about 0.17 V at ff_hot against 0.21 V at tt, and the line is about 1.5 times faster, so the lock points lie lower in VCTRL than the search sweep of the loop bench (eight steps of 30 mV below VH) reaches.

## Fix

The loop bench no longer sweeps. It fits the model from the block decks at its corner, whose line deck sweeps every band from VH down to VH - 0.33 V, and takes its band from the model's search, which applies the rule of pt_ctrl. At ff_hot and 2.4 GHz it now locks in band 3 (doc/attempts/loop_cpu.md).
