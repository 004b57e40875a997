# pt_bias start-up held the reference off

## What failed

In the supply ramp of the first pt_bias schematic at ss_cold, the reference never left its start-up state. The start-up device stayed on, node a sat at VDD and the unit sink current was far below 4 µA.

## Cause

The start-up device pulled the PMOS mirror gate (pg) to VSS. That is also the drain of the follower device Nf1, so Nf1 had no drain voltage and could not lift the resistor node x. With x low, the sense inverter kept the start-up device on, and the circuit held itself in that state.

## Fix

The start-up device now runs from pg to x, so its current flows into Rref and turns on Nr1 directly. The loop then takes over and the sense inverter turns the start-up device off. You can check it with `python3 benches/blocks/bias_startup.py`, which ramps the supply from 0 V in 10 ns and in 1 µs at tt, ss_cold and ff_hot.
