# Preset settling outside the cloop deck's window at ss and 125 C

## What failed

At the crossing of ss models, 0.665 V and 125 C, the cloop deck printed no preset_rise_second_ns or preset_fall_second_ns, because VCTRL had not come within exp(-2) of the preset level by the end of its 5 ns transients. The model fit stops on a missing figure, so the loop and model benches stopped there before any loop transient (`signoff sim signoff/parade_tap.toml loop --corner ss_cold --at temp=125 --at rspread=1.2 --at cspread=1.2 --at fin_ghz=2.4 -j 1 --out /tmp/pt/crossings/study1/ss_hot/loop_2.4`, commit a1c72a1).

## Cause

The preset is slower hot than cold on the slow models at the low supply. The second time constant took 4.67 ns at ss_cold, inside the 5 ns window by 0.33 ns, and 5.27 ns at 125 C. The preset itself still works: VCTRL settled at 0.600 V against 0.603 V at ss_cold.

## Fix

Both preset transients of the deck run 8 ns. The measurements come from the same time steps as before, so the figures at tt, ss_cold and ff_hot are unchanged to the last printed digit (up_slope_mv_per_ns 73.787, 55.263 and 99.425, preset_rise_ns 1.6659, 2.4009 and 1.0917), and ss at 125 C now gives preset_rise_second_ns = 5.2738 and preset_fall_second_ns = 5.0217.
