# Model start cases lock on a stopped line at ss_cold

## What failed

The model bench at ss_cold on commit 5088c83 (`signoff sim signoff/parade_tap.toml model --corner ss_cold -j 1 --out /tmp/pt/start/ss3`, run from a clean export of the commit) gave harmonic_locks = 7 against the specification's 0. The cases were bands 1 and 3 forced through BAND_OVR at 3.1 GHz, bands 1 to 3 forced at 3.2 GHz, and START_BAND 1 and 3 at 3.2 GHz. Each asserted LOCK 0.29 to 0.30 µs after reset and held it for 64 cycles with the line stopped (D is NaN in the model). No case asserted LOCK on a stopped line at tt or ff_hot, where harmonic_locks is 0.

## Cause

At ss_cold above about 3.1 GHz the line of bands 1 to 3 stops at the preset VCTRL, because a stage needs more than its share of the period. For the first three cycles after reset BAND is still 0, until the register write, and while PRESET pulls VCTRL up from 0 V the band 0 line passes through a delay at which the harmonic samplers read 001. When BAND changes, the line stops and the samplers keep reading 001. P0 keeps running, so ALIVE keeps toggling. The PFD arms on an FB edge and none comes, so the pump stays idle and VCTRL stays at the preset. RAILSR and RAILLO are both low there, so the sequencer accepts the band, and every lock check is good.

With PRESET setting VCTRL at once, as the model did before it took the preset's time constant from the cloop deck, START_BAND 2 at 3.2 GHz locked on a stopped line in the same way. The settling changes which cases read a stale 001, not whether one can.

## Fix

Not made yet, since it belongs in pt_ctrl. The logic needs evidence that FB runs before it accepts a band or counts a good check, for example an ALIVE taken from FB or P8 in place of P0, or a search that rejects a band in which the PFD has not armed. The cases stay in the bench, and harmonic_locks at ss_cold is open until the logic changes. The finding rests on the model holding the sampler levels of a stopped tap, which no transistor run has checked yet.
