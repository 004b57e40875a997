# Loop bandwidth and monitor agreement at doubled wire loads

## What failed

With every wire load doubled (`python3 tools/wire_study.py run --out /tmp/pt/wire/run1 -j 3` on df97932, schematic), loop_bandwidth_low fell to 58.96 MHz at ff_hot and 3.2 GHz against 60 MHz (62.11 MHz at wire = 1), and monitor_agreement missed at tt and ff_hot at 2.4 GHz as well (2.29 and 2.47 codes against 2 codes), reaching 3.24 codes at ff_hot and 3.2 GHz.

## Cause

The bandwidth point had 3.5 % of margin at wire = 1, the lowest loop gain of the six points, and the heavier loads took it below the limit; the run does not print the line's delay slope, so the share of the loads in it was not measured. The monitor misses at wire = 1 already by the monitor sampler's clock-to-decision delay (doc/failures/monitor-sampler-aperture.md), and the heavier CK and CKOUT nets are expected to lengthen that delay.

## Fix

Not mended. A higher pump code in band 3 would lift ff_hot at 2.4 GHz and the model's bandwidth at ff_hot past 120 MHz, so the bandwidth waits for the pump reference that follows C_loop and the input rate. The monitor waits for the second, matched sampler that cancels the aperture. Both are listed in signoff/pending (doc/wire_study.md).
