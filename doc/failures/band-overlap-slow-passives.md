# Band overlap at ff_hot with both passive spreads at 1.2

## What failed

At ff models, 0.735 V and 125 C with rspread = cspread = 1.2, the tuning bench gave band_overlap = -3.91 % against the specification's 10 %, so two adjacent bands leave a gap in VCTRL (`python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, run ff_hot_slow_passives/tuning, commit f72c143). range_low (1.64 GHz) and range_high (10.87 GHz) were met.

## Cause

The overlap is already short at ff_hot (6.28 % in CI 31002c2), where band 0 uses most of its window above the search threshold before it reaches band 1's delay at VH. With cspread at 1.2 the stage and band capacitors grow by a fifth, every band slows, and the accepted windows, which the search threshold fixes in VCTRL, cover a shorter span of delay, so the windows stop meeting. It is the same shortfall as band_overlap at ff_hot, made worse by the capacitor spread.

## Fix

Not mended in this study. The fix of band_overlap at ff_hot (a search threshold of about 0.285 VDD) has to be checked at this crossing too, because the line's capacitors follow cspread and the threshold does not.
