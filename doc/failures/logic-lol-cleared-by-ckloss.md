# CKLOSS cleared the sticky LOL

## What failed

After an input outage, STATUS and the LOL output read 0, although a loss of lock earlier had not yet been read. Software that polls STATUS after the clock returns could not see that the loop had lost lock.

## Cause

The LOL bit and its output flip-flop were reset with the sequencer, and CKLOSS resets the sequencer.

## Fix

LOL and its output are now in the register domain, which only rst_n resets. A loss of lock sets the bit, and a read of STATUS or a write of 1 to its bit 1 clears it. The case outage_lol of the logic bench loses lock, locks again, takes an outage and then reads STATUS. On a copy of the RTL with LOL back in the sequencer's reset, it failed with "CKLOSS gives LOCK 0, LOL 0, expected 0, 1" and no LOL in STATUS after the outage.
