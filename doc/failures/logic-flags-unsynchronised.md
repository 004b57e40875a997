# pt_ctrl read its flags without synchronisers

## What failed

MON, HL, ALIVE and the three rail flags went straight into the next-state logic of several CLKDIV flip-flops each. MON changes at the CKOUT rate, HL at the restored P0 rate and ALIVE at REF/64, none of them related to CLKDIV. In the monitor sweep one MON sample decided BUSY, DONE, FOUND, MON_CODE and the next code in the same cycle, so a sample that changed inside the setup window could clear BUSY in one flip-flop while DONE stayed low in another, and the sweep ended with neither set. The lock checks and the search had the same exposure through HL, ALIVE, RAILHI, RAILSR and RAILLO.

An RTL simulation has no setup window, so no bench could show the fault. The logic bench passed on the RTL as it was.

## Cause

doc/control.md stated that every flag came from a sampler clocked by CLKDIV, which holds only for the rail comparators, and of those only RAILLO decides half a cycle ahead of the edge on which pt_ctrl samples. pt_sampler_n (RAILHI and RAILSR) evaluates while CLKDIV is high and changes its output some 28 ps after the same rising edge (tt), which can fall inside the setup and hold window of the logic's flip-flops, depending on the delay of the synthesised clock tree.

## Fix

Every flag enters pt_ctrl through two flip-flops on CLKDIV, RAILLO included, so that all the flags the checks combine come from the same cycle. The monitor sweep waits two cycles longer at each code, so its count takes the same MON samples as before. The logic bench now draws MON from a probability around the crossing and checks each sweep's counts and pace against the MON it drove (case monitor_noise).
