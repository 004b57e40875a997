# Monitor agreement at the crossings

## What failed

monitor_agreement at 3.2 GHz missed the specification's 2 codes at four of the five crossings: 3.797 codes at ss and 125 C, 3.218 codes at ff_hot with VDD at 0.665 V, 2.678 codes at ss_cold with both passive spreads at 0.8 and 2.368 codes at ff_hot with both at 1.2, against 2.153 and 2.697 codes at ss_cold and ff_hot in CI 31002c2. At ff and -40 C it gave 1.248 codes and met the row. Runs: `python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, CASE/monitor_3.2.

## Cause

The likely cause is the one at the judged corners (doc/failures/monitor-sampler-aperture.md): pt_sampler_n decides several picoseconds after its clock edge, and the crossing code carries that delay. The two crossings that miss by most (ss at 125 C and the low supply) are where a StrongARM latch is expected to be slowest, but no run here measured the sampler's delay at the crossings.

## Fix

The second, matched sampler of design review G5, whose mean with the first cancels the aperture. It must be checked at ss and 125 C, where the aperture is largest.
