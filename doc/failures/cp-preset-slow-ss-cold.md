# pt_cp preset too slow at ss_cold

## What failed

With a 12-fin pmos_rvt preset switch, `python3 benches/blocks/cp_leakage.py --corner ss_cold` took 1.75 ns to lift VCTRL from 0.40 V to VDD - 60 mV (schematic). The start-up sequence gives the preset 4 cycles, which is 1.67 ns at 2.4 GHz.

## Cause

At ss_cold the rvt switch has the least drive, and C_loop is 1.2 pF (cspread = 1.2).

## Fix

The switch has 16 fins. The same bench then gives 1.32 ns at ss_cold and 0.75 ns at ff_hot, and `python3 benches/blocks/cp_leakage.py --corner ff_hot` gives 21.6 nA of net leakage into VCTRL at 0.40 V with the pump idle (schematic), up from 16.2 nA with 12 fins.
