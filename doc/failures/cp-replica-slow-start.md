# pt_cp replica loop slews for over 100 ns from power-up

## What failed

The first closed-loop run at tt and 3.2 GHz started every node at 0 V except VCTRL (`uic`, preset 0.497 V). The PFD gave the right pulses (INC 72 ps and DEC 23 ps a cycle once FB lagged REF by 49 ps), yet VCTRL kept falling by about 1.6 mV a cycle, so the loop ran past lock and the line stopped.

## Cause

The source gate vbpc starts at VDD, so the up current is off, and only the one-unit sink of the gate driver (4 µA) can pull vbpc down across its 2 pF compensation capacitor. That is about 2 mV/ns, so the replica loop needs over 100 ns to reach its operating point, and until then the pump only sinks.

## Fix

The loop bench solves the operating point of pt_bias and pt_cp at the preset VCTRL and starts the transient from it, as the specification allows a start from preset voltages. In pt_cp the gate driver of the source now takes seven more sink units, with seven matching load copies, while PRESET is high, so the replica loop settles within 29.6, 43.4 and 18.4 ns of the supply ramp at tt, ss_cold and ff_hot (`block_startup.settle_ns`). PRESET is held for T_PRE = 64 CLKDIV cycles after reset, 160 ns at the fastest CLKDIV, and the model keeps the up current off until the settling time has passed.
