# Start-up deck's band step found no crossing of 0.30 V

## What failed

With the pump's tracking reference, block_startup gave no startup_recovery or startup_preset figure at tt and ss_cold (`signoff sim signoff/parade_tap.toml block_startup --corner CORNER`, runs /tmp/w/st): the deck holds DEC for 10 ns to pull VCTRL below VL and then times PRESET from VCTRL crossing 0.30 V, and VCTRL never went below 0.30 V, so the measure found no crossing and voided both figures.

## Cause

The tracking reference turns the pump's sink off near 0.4 V, so 10 ns of DEC left VCTRL at 0.330 V at tt, 0.387 V at ss_cold and 0.243 V at ff_hot. The loop itself can no longer pull VCTRL lower than that.

## Fix

The deck prints the VCTRL level at the PRESET edge (step_start_v) and counts the band step from that edge when VCTRL is already above 0.30 V, and from the 0.30 V crossing otherwise, as before. The time of a step from a higher start is shorter by about half a preset time constant (about 0.7 ns): in CI 1bc415d startup_preset read 5.54, 7.29 and 3.79 ns at tt, ss_cold and ff_hot, against 5.58, 7.70 and 3.75 ns in CI 9c635b3 with the old pump, under the 20 ns of the row. The recovery after the release is measured as before.
