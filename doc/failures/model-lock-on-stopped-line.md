# Model start cases lock on a stopped line at ss_cold

## What failed

The model bench at ss_cold on commit 5088c83 (`signoff sim signoff/parade_tap.toml model --corner ss_cold -j 1 --out /tmp/pt/start/ss3`, run from a clean export of the commit) gave harmonic_locks = 7 against the specification's 0. The cases were bands 1 and 3 forced through BAND_OVR at 3.1 GHz, bands 1 to 3 forced at 3.2 GHz, and START_BAND 1 and 3 at 3.2 GHz. Each asserted LOCK 0.29 to 0.30 µs after reset and held it for 64 cycles with the line stopped (D is NaN in the model). No case asserted LOCK on a stopped line at tt or ff_hot, where harmonic_locks is 0.

## Cause

At ss_cold above about 3.1 GHz the line of bands 1 to 3 stops at the preset VCTRL, because a stage needs more than its share of the period. For the first three cycles after reset BAND is still 0, until the register write, and while PRESET pulls VCTRL up from 0 V the band 0 line passes through a delay at which the harmonic samplers read 001. When BAND changes, the line stops and the samplers keep reading 001. P0 keeps running, so ALIVE keeps toggling. The PFD arms on an FB edge and none comes, so the pump stays idle and VCTRL stays at the preset. RAILSR and RAILLO are both low there, so the sequencer accepts the band, and every lock check is good.

With PRESET setting VCTRL at once, as the model did before it took the preset's time constant from the cloop deck, START_BAND 2 at 3.2 GHz locked on a stopped line in the same way. The settling changes which cases read a stale 001, not whether one can.

## Fix

ALIVE now divides FB (restored P8) in place of REF in pt_dll, and the model counts ALIVE's periods only while the line runs. REF keeps a divider of the same two pt_div8, so REF and FB still carry equal loads. A line that stops past P0 then stops ALIVE, the lock checks go bad, and the sequencer restarts and ends in CAL_FAIL where a forced band cannot lock. With the change the model bench gave harmonic_locks = 0 at ss_cold, tt and ff_hot, with 74, 81 and 97 distinct start cases and lock times of 0.517, 0.743 and 0.743 µs (`signoff sim signoff/parade_tap.toml model --corner C -j 1 --out /tmp/pt/coord/model_C`, on a clean export of ad95346 with the change applied), and the logic bench passed its 17 cases (`signoff sim signoff/parade_tap.toml logic --corner tt -j 1 --out /tmp/pt/coord/logic`). The model's sampler levels on a stopped tap are still unchecked on transistors.
