# Slow band sweep stops with "timestep too small" at a 2 ps step

## What failed

Band 3 at tt, clocked at 0.60 GHz with the first-cut stage sizes, stopped in two tuning runs with "Timestep too small", once at 9.24 ns on a corner of the PWL clock and once at 15.866 ns where VCTRL starts its step from 0.430 V to 0.395 V. ngspice named the branch of the VCTRL or the B1 source. The circuit was quiet at that moment, with VREG near 0.27 V and the taps held by their keepers (`signoff sim signoff/parade_tap.toml tuning --corner tt`, schematic).

## Cause

Not found. On the deck of the second run, each of these still stopped at 15.866 ns: breakpoints rounded to whole picoseconds or offset by half a picosecond, a 30 ps VCTRL ramp, 100 ohm in series with the VCTRL source, `abstol=1e-10`, gear integration, a 1 ps print step and `itl4=100`. The operating point options of the line decks (`rshunt=1e8 itl1=1000 itl6=100`) moved the stop to 16.72 ns. The same deck at a 1 ps maximum step ran through.

## Fix

The bench carries the operating point options of the line decks and rounds every breakpoint to a whole picosecond. A sweep that stops with "timestep too small" at 2 ps is run once more at 1 ps, and the bench says so, which costs that band about twice its CPU.

The bench that carried this fix was taken out again. Attempt 4 of the band_overlap record keeps the finer-step rerun: its 2.4 GHz sweeps run at 3 ps and a sweep that stops is run again at a finer step.
