# pt_cp matching amplifier ran out of range near VH

## What failed

In the first pump, an NMOS-input amplifier drove the gate of the PMOS sources (through a common-source NMOS) so that the replica node followed VCTRL. In the DC sweep of the schematic at tt, the replica node fell behind VCTRL above about 0.56 V and I_up dropped to 24.7 µA at 0.64 V while I_dn stayed at 32.4 µA.

## Cause

The output of a five-transistor amplifier cannot go below the source node of its input pair, which follows VCTRL. Near VH the PMOS sources work with only 50 mV across them, so their gate must go well below its mid-window value, and the amplifier could not get there. A symmetrical amplifier with a free output swing fixed the range but had a 6 mV systematic offset, because its two PMOS output mirrors sat at different drain voltages. Near VH the sources are in triode, so 6 mV of offset gave 11 % of mismatch.

## Fix

The amplifier is now a five-transistor first stage with slvt loads (so that the diode node stays above the pair tail at VH) and a PMOS common-source second stage loaded by one VBN unit. The second stage swings the source gate to either rail, and it copies the load device, so the first stage balances with equal drain voltages. A 2 pF capacitor on the source gate sets the dominant pole of the replica loop.
