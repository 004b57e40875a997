# Restorer loses the edge at ff_hot and low VREG

## What failed

A first cut of pt_restore with 1-fin mirror devices (Nmd, Nmo) passed at tt and ss_cold with a 0.25 V tap swing, but at ff_hot the internal node X never fell below 0.26 V. OUTCK then swung only from 0 to 0.33 V and the samplers made no decision.

## Cause

At ff_hot the self-biased tail carries about twice its tt current. The 1-fin diode needed 0.46 V of gate voltage, which left the conducting input device with 60 mV across it. The off side, whose gate sits only 0.25 V higher, still carried enough current to hold X near the inverter trip point.

## Fix

The mirror devices are 2 fins each. X now falls to 0.08 V at ff_hot with a 0.25 V swing, at the cost of about 8 ps of t_r at tt.
