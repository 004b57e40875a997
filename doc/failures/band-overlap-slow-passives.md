# Band overlap at ff_hot with both passive spreads at 1.2

## What failed

At ff models, 0.735 V and 125 C with rspread = cspread = 1.2, the tuning bench gave band_overlap = -3.91 % against the specification's 10 %, so two adjacent bands leave a gap in VCTRL (`python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, run ff_hot_slow_passives/tuning, commit f72c143). range_low (1.64 GHz) and range_high (10.87 GHz) were met.

## Cause

The accepted windows are fixed in VCTRL by the ladder (VREFSR 0.539 V to VH 0.675 V in bands 0 to 2 at both spreads), and the overlap of bands 0 and 1 fell from 6.3 % in CI 31002c2 to -3.9 %, while bands 1 and 2 fell from 13.1 to 9.0 % and bands 2 and 3 from 21.3 to 18.5 %. The likely cause is the ratio of adjacent band delays: the band and stage capacitors scale with cspread while the device capacitances of the stages, tap buffers and their loads do not, so at cspread 1.2 each band step adds a larger share of delay and the slow end of one band falls short of the fast end of the next. No run here separates the two parts.

## Fix

Not mended in this study. The fix of band_overlap at ff_hot (a search threshold of about 0.285 VDD) has to be checked at this crossing too, because the line's capacitors follow cspread and the threshold does not.
