# Preset divider too slow at ss_cold

## What failed

The first preset divider had 1.6 kΩ from VDD and 17.4 kΩ to VSS. In the band step of the start-up deck at ss_cold (schematic), it took 10.7 ns to bring VCTRL from 0.13 V to within 10 mV of the preset level. After a band step PRESET lasts 4 logic cycles, which is 10 ns at the fastest CLKDIV (400 MHz).

## Cause

The divider is a source of 1.5 kΩ, which rspread and cspread both raise by 20 % at ss_cold, against 1.2 pF of C_loop.

## Fix

The divider is now 1.2 kΩ and 13 kΩ, a source of 1.1 kΩ that draws about 50 µA while PRESET is high. `signoff sim signoff/parade_tap.toml block_startup --corner ss_cold` gives preset_ns = 7.7 from 0.30 V, below VL at every corner (schematic).
