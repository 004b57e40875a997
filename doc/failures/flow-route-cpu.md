# Flow bench over its CPU budget

## What failed

The flow bench must stay within about 5 core-minutes a run, because the sign-off runs it twice (once for its fault). The first complete runs on the synchronised RTL took 5.6 to 5.8 core-minutes for the flow alone (`/usr/bin/time` around the ORFS make, runs /tmp/pt/flow/run2 and run3), of which the detailed router took 200 to 215 s.

## Cause

On asap7 the detailed router makes two full passes over the block before it works only where violations remain, and each took about 70 s here. The dense first placement also gave about 290 violations after the first pass. The global router repeats the router's pin access (about 30 s). Neither a denser floorplan (212 s of routing at 50 % utilisation) nor synthesis for area alone (1214 cells in place of 1276, no change in routing time) helped.

## Fix

Cells are padded by 4 sites in global placement and 2 sites in detailed placement. Pin access then takes 8 to 13 s in each router, the first pass leaves about 260 violations and the routing CPU falls to about 170 s. The bench with the flow and both timing runs took 301 s of CPU in `signoff sim`, 284 s with the fault planted, and 337 and 345 s when a clean and a patched run went side by side on a loaded machine. Five core-minutes is therefore a typical figure and not a bound.
