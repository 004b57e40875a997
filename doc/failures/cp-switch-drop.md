# pt_cp up current moved with the ICP code near VH

## What failed

With one shared pair of steering switches, the DC sweep of the schematic at tt gave an up/down mismatch of +8 % at ICP = 00 and -8.5 % at ICP = 11 at VCTRL = VDD - 50 mV, although code 01 matched within 1.3 %.

## Cause

The replica switch was scaled to the current of code 01. At other codes the shared switch carried a different current a fin, so its drop differed from the replica's by a few millivolts. Near VH the PMOS sources are in triode and their current follows that drop closely.

## Fix

Every source leg (the base and the two trim legs) has its own pair of steering switches, with one fin for each 2 µA, as the replica has. The drop is then the same in every leg at every code. `python3 benches/blocks/cp_currents.py` gives a worst mismatch of 1.0 % over the window from 0.40 V to VDD - 60 mV, at every code and corner (schematic).
