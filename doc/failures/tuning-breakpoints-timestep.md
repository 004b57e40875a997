# Breakpoints a fraction of a picosecond apart stop the transient

## What failed

A tuning sweep of band 3 at tt with a PWL input clock and a PWL VCTRL staircase aborted at 9.24 ns with "Timestep too small", naming the VCTRL source (`signoff sim signoff/parade_tap.toml tuning --corner tt`, schematic).

## Cause

The clock edges and the step ends were printed with six significant digits, so a clock corner and a staircase corner could land less than a picosecond apart. ngspice then cuts its step to reach both breakpoints and gives up.

## Fix

The bench rounds every step end, clock period and edge to a whole picosecond, so two breakpoints either coincide or lie at least 1 ps apart.
