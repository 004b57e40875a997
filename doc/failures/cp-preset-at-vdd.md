# pt_cp replica loop rested at a rail while PRESET held VCTRL at VDD

## What failed

The first run of the start-up deck (`signoff sim signoff/parade_tap.toml block_startup --corner tt`, schematic) ramped the supply with PRESET high and released PRESET at 400 ns. The source gate vbpc was still falling at 0.1 mV/ns when PRESET fell (0.255 V at 399 ns, 0.226 V at 499 ns), so the deck found no settling time. The idle node also stayed near VSS for the first 100 ns, because it is charged only by the steered source current.

## Cause

PRESET pulled VCTRL to VDD. The replica branch cannot reach VDD, so the matching amplifier drove vbpc towards VSS for the whole of PRESET, and only the one-unit sink of the gate driver (4 µA into 2 pF) moved vbpc. After release the loop would first have to pull vbpc back from that rail.

## Fix

The preset switch now feeds a divider of 1.2 kΩ from VDD and 13 kΩ to VSS, both switched off with PRESET low, so PRESET holds VCTRL about 65 mV below VDD, inside the window where the replica loop works. While PRESET is high, seven more units in the gate driver (with seven copies of its PMOS, so the first stage still balances) raise the slew current from 4 to 32 µA. The same deck, with release at 200 ns, then gives these figures (schematic).

| Corner | settle_ns | recovery_ns | preset_ns | preset_v |
|---|---|---|---|---|
| tt | 29.6 | 0.36 | 5.5 | 0.634 |
| ss_cold | 43.4 | 0.17 | 7.7 | 0.603 |
| ff_hot | 18.4 | 0.49 | 3.7 | 0.666 |

`python3 benches/blocks/cp_currents.py --corner tt` still gives a worst up/down mismatch of 0.88 % in the window (schematic), because the boost and the divider are off while PRESET is low.
