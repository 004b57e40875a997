# pt_pfd arming flag was not cleared while PDEN was low

## What failed

In the arming case of `python3 benches/blocks/pfd_cp.py --corner ss_cold --fin-ghz 2.4` (FB lagging REF by 0.65 of a period, schematic), the first edge taken after PDEN rose was a REF edge. INC was then high for 293 ps in every cycle and DEC only for the overlap, so the PFD paired each REF edge with the next FB edge. In the loop this shortens the delay and holds it at the minimum. The same case passed at tt and ff_hot.

## Cause

The arming flag is a TSPC flop, and its output is dynamic while FB is low. Nothing set its state before the first FB edge, so the operating point (and, in silicon, whatever state the supply ramp leaves) decided it. At ss_cold it came up armed.

## Fix

The reset input of the arming flop is now driven by the inverse of PDEN, so the flag is held cleared while PDEN is low and can only be set by an FB edge after PDEN rises.
