# Rail sampler filter drains C_loop at the start of the loop run

## What failed

RAILHI and RAILSR sample VCTRL directly, and each CLKDIV edge kicks C_loop by about 0.25 mV, which widens the lock spread at ff_hot and ss_cold (see the failure note on the CLKDIV ripple at ff_hot). To isolate them, each sampler input was moved to a local node fed from VCTRL through 100 kΩ with 100 fF to VSS, a time constant of 10 ns at tt. In a short deck of the two samplers and pt_ladder, with VCTRL held on 1 pF through 1 GΩ and CLKDIV at 300 MHz, this cut the kick as follows. The deck was built by a script outside the repository (/tmp/pt/loop2/kick/kick.py), about 25 s a run.

| Corner, VCTRL | Direct, step at each edge | Direct, peak to peak | Filtered, step at each edge | Filtered, peak to peak |
|---|---|---|---|---|
| ff_hot, 0.42 V | ±256 µV | 265 µV | ±8 µV | 33 µV |
| ss_cold, 0.50 V | ±137 µV | 144 µV | ±2 µV | 8 µV |

The mean of each local node sat within 2 µV of VCTRL, so leakage through the resistor does not move the comparator thresholds. With VCTRL 3 mV on either side of VREFSR (ff_hot and ss_cold) and of VREFHI (ff_hot), RAILSR and RAILHI read correctly. The time constant is 14.4 ns at ss_cold, under a fifth of the 32 CLKDIV cycles of the search at 3.2 GHz.

In the loop bench, however, every point that was run with the filter failed to lock:

| Point | D - T over the lock window | Static error | Run |
|---|---|---|---|
| tt, 2.4 GHz | +8.8 to +19.8 ps | 13.65 ps | `signoff sim signoff/parade_tap.toml loop --corner tt --at fin_ghz=2.4 --out /tmp/pt/loop2/tt24 -j 1` |
| ss_cold, 2.4 GHz | +16.4 to +27.7 ps | 21.59 ps | the same with `--corner ss_cold --out /tmp/pt/loop2/ss24` |
| ff_hot, 2.4 GHz | +2.6 to +11.3 ps | 6.12 ps | the same with `--corner ff_hot --out /tmp/pt/loop2/ff24` |

## Cause

The loop bench starts its transient with `uic` and sets only VCTRL and the bias and pump nodes with `.ic`, so the two new nodes start at 0 V. They then charge from C_loop through the resistors, which drew about 3.5 µA at ss_cold 30 cycles into the run. Between INC pulses VCTRL fell linearly by about 1 mV a cycle, and the pump needed a wide INC pulse every cycle to make up the charge, so D - T stayed long and decayed with the filter's time constant. In silicon the filter nodes follow VCTRL during PRESET, so this start does not occur.

## Fix

The rail samplers are back on VCTRL directly, so the loop bench stays valid. The filter can return once the loop bench also sets `.ic v(xdut.vctrlhi)` and `v(xdut.vctrlsr)` to the preset VCTRL. With both changes in a copy of the tree, the point at ff_hot and 2.4 GHz locked with a spread of 0.80 ps, and the pattern that repeats every CLKDIV cycle fell from 0.94 to 0.29 ps peak to peak against the same point without the filter (0.98 ps spread). At ss_cold and 2.4 GHz, which does not lock without the filter (spread 1.10 ps), the point locked with a spread of 0.89 ps and the pattern fell from 0.92 to 0.31 ps (`--corner ss_cold --out /tmp/pt/loop2/x_ss24`). The pattern was taken as the mean of each of the eight periods of the CLKDIV cycle over the 20-period lock window, after removing a straight-line drift. The runs were `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=2.4 --out /tmp/pt/loop2/x_ff24 -j 1` (filter and `.ic`) and the same with `--out /tmp/pt/loop2/b_ff24` (no filter), both schematic.
