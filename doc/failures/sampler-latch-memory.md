# Sampler remembers its last decision

## What failed

A first cut of pt_sampler drove its NOR latch straight from the StrongARM outputs. With a 1 mV input the decision followed the previous result instead of the input, and the clock-to-Q delay was 41 ps.

## Cause

The latch gates load OP and ON, and their gate capacitance depends on the state of the latch. The imbalance acted as an offset of more than 1 mV whose sign followed the last decision. The PMOS stacks of the NOR gates were also slow.

## Fix

OP and ON drive a pair of inverters, and the inverters set a NAND latch. A 1 mV input now decides correctly in both orders, and the decision takes 26 ps at tt. pt_sampler_n uses the same inverters in front of its NOR latch.
