# Tuning bench reads band 3 on the fixed clock at ss and 125 C

## What failed

At the crossing of ss models, 0.665 V and 125 C, the tuning bench stopped with "band 3: delay does not fall steadily as VCTRL rises", so range_low, range_high and band_overlap had no figure there (`python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, run ss_hot/tuning, commit f72c143).

## Cause

On the 2.4 GHz clock band 3 gave 499.8 ps at 0.605 V, 571.1 ps at 0.570 V and 568.1 ps at 0.535 V, then 705.5 ps at 0.500 V on its own slower clock. The two lower steps on the fixed clock are 1.37 periods long, and their line still passed the bench's running check, so the fixed clock took them although it does not resolve a delay that long. At ss_cold band 3 stops running on the 2.4 GHz clock below VH (703.8 ps there), so those levels go to the slow clocks. The line itself is sound here: bands 0 to 2 are monotonic, and band 3 on the slow clocks runs from 705.5 to 1110.5 ps between 0.500 and 0.405 V.

## Fix

Not mended in this study. The bench should take a band's steps on the fixed clock only while their delay stays below one period, and run every lower level on the slow clocks, as it already does where the line stops.
