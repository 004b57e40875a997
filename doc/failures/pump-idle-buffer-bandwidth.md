# Stronger pump idle buffer lifts the loop bandwidth past 120 MHz

## What failed

With the pump's idle buffer on a 32 µA tail and 16-fin devices (attempt 3 of the spacing work), the loop bench gave 124.2 MHz at tt, 154.0 MHz at ss_cold and 132.2 MHz at ff_hot at 2.4 GHz, against the 120 MHz of loop_bandwidth_high, which the 8 µA buffer had met (`signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=2.4 --out /tmp/pt/s8/loop/CORNER_2.4 -j 1`, schematic). The 3.2 GHz points moved up too, to 101.3 MHz at tt.

## Cause

The idle buffer holds vidle at VCTRL while the pump's currents are steered away from the loop capacitor. With 8 µA it lets vidle droop during an INC or DEC pulse, and part of each pulse's charge goes into Cidle rather than into C_loop, so the transistor loop ran below the model's bandwidth. At 32 µA the full charge reaches C_loop. Band 0 at ss_cold then spans 81 to 154 MHz over the input range, more than the factor of two of the 60 to 120 MHz window, and the pump table has no code that fits both ends.

## Fix

The buffer went back to its 8 µA tail and 4-fin devices. The full-size pump replica of the same attempt stays, because with the 8 µA buffer it moved no loop bandwidth by more than 0.3 MHz except at ff_hot (93.7, 76.1, 96.1, 67.2, 101.2 and 62.2 MHz at tt, ss_cold and ff_hot, 2.4 and 3.2 GHz, `--out /tmp/pt/s8/rep/loop_CORNER_F`). A buffer that tracks VCTRL well needs a pump reference that follows the input frequency, so that each band's bandwidth stays inside the window.
