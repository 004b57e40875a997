# Stopped line does not start again as VCTRL rises

## What failed

A first version of the line deck swept bands 0 and 2 down from VH and bands 1 and 3 back up, so that each band began where the previous one ended. At tt and 2.4 GHz, band 1 entered its sweep at VCTRL 0.31 V with the line stopped and passed no edge at 0.376 V and 0.442 V on the way up (VREG 0.208 V and 0.261 V). Swept down from VH, the same band passes edges at 0.442 V with a line delay of about 520 ps. Band 3 behaved in the same way at 0.442 V and 0.508 V. These figures come from the schematic, in development runs of that deck through `model.fit.run_deck` that were not kept.

## Cause

Once the last taps have stopped, the cross-coupled keepers hold them, and the stages need a higher VREG to start switching again than to keep an edge running. The line delay near the stop point therefore depends on the direction from which VCTRL arrives. Near a stage delay of a sixth of the period, two runs that reached the same VCTRL by different paths also disagreed on whether the line ran.

## Fix

Every band of the line deck now starts at VH and sweeps down, which is the direction in which the loop approaches lock from PRESET. The fit puts NaN at the first step where the line stops and at every lower step of the band. A model of the dead-tail state must not restart the line at the VCTRL where it stopped. The design itself is unchanged.
