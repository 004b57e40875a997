# pt_cp preset too slow at ss_cold

## What failed

With a 12-fin pmos_rvt preset switch, `python3 benches/blocks/cp_leakage.py --corner ss_cold` took 1.75 ns to lift VCTRL from 0.40 V to VDD - 60 mV (schematic). The start-up sequence gives the preset 4 cycles, which is 1.67 ns at 2.4 GHz.

## Cause

At ss_cold the rvt switch has the least drive, and C_loop is 1.2 pF (cspread = 1.2).

## Fix

The switch has 16 fins. Its off-state leakage grows in proportion, and the leakage figure at ff_hot is taken with the 16-fin switch.
