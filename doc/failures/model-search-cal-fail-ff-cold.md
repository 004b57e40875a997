# Band search ends in CAL_FAIL at ff and -40 C

## What failed

At ff models, 0.735 V and -40 C, every search start of the model bench from reset ended in CAL_FAIL (69 of them, each in band 0 with the line at 99.2 ps), so lock_time had no figure. Of the starts with the band forced, 27 of 36 locked and 9 ended in CAL_FAIL, and 6 changes of input rate never locked again. harmonic_locks (0) and start_cases (82) were met. Run: `python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, ff_cold/model.

## Cause

Not found in this study. The loop bandwidth at this crossing is 184 to 251 MHz on the model (doc/failures/loop-gain-temperature-crossings.md), two times the specification's upper limit, and the loop bench locked the transistor loop at 2.4 GHz in band 3 when started in the band that the search rule gives. A search that steps through band 0 points to the rail comparators reading the control voltage during a settling that the high gain makes fast and large, but no run here shows which decision ends the search.

## Fix

Not mended. The cause must be read from a model trace of one failing start (the rail and search decisions at each logic cycle) before the pump reference of design review G1 is sized, because that reference also sets the gain at this crossing.
