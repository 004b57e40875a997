# Pump mismatch sets a static phase error of about 9 ps

## What failed

In the spacing bench the pump's threshold offsets moved the skew at which the up and down charge balance by a sigma of 9.0 ps at tt and 9.6 ps at ss_cold, both at 2.4 GHz with the first-cut line (pump seeded alone, 8 seeds, `python3 tools/spacing_rank.py --corner tt --fin-ghz 2.4 --dir DIR --seeds 8`). With every group seeded the restored D - T at lock spread from -18 to +34 ps over the 20 seeds, and the wrap spacing P7 to P0 of seed 10 took about -30 ps of it at tt and ss_cold. The architecture budgets 1 ps for the whole static phase error. These figures come from the schematic.

## Cause

The loop locks where the net pump charge per period is zero, so any difference between the up and down currents during the INC and DEC overlap, and any charge that the switches share into VCTRL, is paid for with a skew at the PFD inputs. The pump's currents are matched through a replica branch of 4-fin and 16-fin devices and a 4-fin matching amplifier, while the main sink and source use 46 and 92 fins, so a few millivolts of offset in the small devices reach the up to down ratio. With seed 1 alone, offsets scaled by 0.25, 1 and -1 moved the lock skew by +2.9, +11.0 and -9.3 ps from its unseeded -1.9 ps, which is linear in the offsets, so this is mismatch and not a start-up artefact of the bench.

## Fix

None in the line. The pump must match its up and down charge to a few percent over mismatch: larger replica, mirror and amplifier devices in pt_cp, or a shorter overlap in pt_pfd. The phase_spacing row stays open until then.
