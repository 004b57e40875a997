# No operating point of pt_dll with the pump's tracking reference

## What failed

With the tracking reference in pt_cp, the power bench's operating point of the whole of pt_dll, with `.ic` holding VCTRL, both rail filter nodes and VREG at the lock point and 1 GΩ shunts on every node, failed at tt and 3.2 GHz: dynamic and true gmin stepping and source stepping all failed, with KLU and with the default solver (`signoff sim signoff/parade_tap.toml power --corner tt --at fin_ghz=3.2 -j 1`, runs /tmp/w/chk/power and /tmp/w/c3/power). A `.nodeset` of the bias and pump nodes from their own operating point, a `.nodeset` of every node from a short `uic` run, more iterations, gear and more gmin steps did not help. The same deck with the old pump converged at ICP 3 and failed at ICP 2, so the operating point was marginal before.

## Cause

Not found. The dividers, the phase detector and the samplers hold flip-flop states that leave the operating point several solutions, and source stepping has to pass all of them at once.

## Fix

The bench no longer solves an operating point of pt_dll. A start run of 0.6 ns under `uic`, with the input clock held low and PDEN low, starts VCTRL, the rail filters and VREG at the lock point and pt_bias and pt_cp at their own operating point at that VCTRL, and lets every node come to rest. The run then starts from the node voltages at its end under `uic`, so no node jumps at time zero, and the shunts are gone. The run holds one CLKDIV cycle more than before, because the dividers may come to rest in any phase.
