# Power run started with uic kicked C_loop

## What failed

The first power bench started pt_dll with `uic`, as the loop bench does, with `.ic` on VCTRL, VREG, both rail filter nodes and the bias and pump nodes from an operating point of pt_bias and pt_cp. At tt and 3.2 GHz VCTRL stood at 0.5432 V at the first time point in place of the 0.5389 V of the search, and the first restored D - T was -25 ps. The loop took about 5 ns to come back to its static error of -1.6 ps, so the run needed 13.6 ns and 345 s of ngspice CPU (`signoff sim` of the power bench with `--corner tt --at fin_ghz=3.2 -j 1 --out /tmp/pt/power/run1`, schematic). An `.ic` on the PFD outputs at their idle levels left the kick unchanged. A 4 ps maximum step stopped the transient at 1.2 ns with the timestep too small.

## Cause

Under `uic` every node without an `.ic` starts at 0 V. The nodes that jump to their working levels at the first time point couple about 4 fC into VCTRL, which moves it by 4 mV on C_loop. The loop then removes the error at its own bandwidth.

## Fix

The bench now solves an operating point with `.ic` holding only VCTRL, the two rail filter nodes and VREG at the lock point, and releases them at time zero. The flip-flops of the dividers, PFD and samplers leave that operating point without a solution, so the deck carries 1 GΩ shunts on every node (`rshunt=1e9`), which found it by source stepping in about 9 s. The shunts draw about 0.2 µA in all at tt, 0.02 % of the supply. VCTRL then starts within 0.1 mV of the search, and the run of 10.4 ns with a 2 ps step took about 100 s.
