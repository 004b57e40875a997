# Pump charges VCTRL up near the bottom of the window

## What failed

The static phase error at ff_hot was 3.4 to 4.4 ps at 2.4 GHz and 1.7 to 2.5 ps at 3.2 GHz on the schematic, against the architecture's 1 ps, while the model gave 0.4 to 0.7 ps (doc/attempts/static_phase_error.md).

## Cause

The PFD deck takes the zero-charge offset with VCTRL near VDD - 0.2 V, where the pump is close to balanced. Started at the ff_hot lock point (0.42 V) instead, the same deck showed a net source charge of about 0.2 fC a cycle with REF and FB in phase. The loop cancels it with a longer DEC pulse, so FB leads REF at lock. The error grows as the lock VCTRL falls at every corner.

## Fix

Open. The model should take the offset at the lock point of its corner, and the pump's pulsed charge must be balanced near the bottom of the window. Wider sink switches reduce the charge, but not enough alone.
