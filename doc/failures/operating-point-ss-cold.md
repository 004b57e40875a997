# Operating point fails at ss_cold

## What failed

The divider bench loads CLKDIV with the clock pins of four DFFHQNx1_ASAP7_75t_SL cells from the kit netlist. At ss_cold (SS models, 0.665 V, -40 C) ngspice found no operating point for the deck. Gmin stepping and source stepping both failed and the transient never started. The same deck without the flip-flops, and a single flip-flop with its clock held low, converged. The input buffer bench, which has no kit cells but loads CK with pt_div8, pt_ckdet and pt_bias, failed in the same way. It still failed with any one of those blocks removed, and converged with only the line load on CK and CKB.

## Cause

The likely cause is that the flip-flop latches and the dynamic nodes of the TSPC stages are set only by leakage when their clock sits at an intermediate level, as it does at the start of the operating point search. At -40 C the leakage is so small that these nodes are nearly undetermined, and the Newton iteration does not settle.

## Fix

The divider bench and the input buffer bench set `.option rshunt=1e10`, which places 10 Gohm from every node to ground. At 0.7 V that is 70 pA, far below any current in the blocks, and the operating point then converges at every corner. A value of 1e12 was not enough. A bench that starts with `uic` needs no shunt, as the divider start-up bench shows. You will meet the same failure in any deck at ss_cold that contains kit flip-flops or several of these blocks together.
