# Block decks without an operating point at ss_cold

## What failed

After the pump was resized, the start-up deck stopped at ss_cold with "Transient op failed, timestep too small" (`signoff sim signoff/parade_tap.toml model --corner ss_cold --out /tmp/pt/corners/m1_ss_cold -j 1`). The new settle deck stopped the same way at ss_cold in band 0 with VREG started 40 mV below the curve (`signoff sim signoff/parade_tap.toml loop --corner ss_cold --at fin_ghz=2.4 --out /tmp/pt/corners/l3_ss24 -j 1`).

## Cause

Both decks start from an operating point that ngspice has to find by gmin and source stepping: the start-up deck with the supply at 0 V, the settle deck with VREG forced by `.ic` well below where the line and follower sit. Neither stepping converged.

## Fix

The start-up deck runs with `uic`, which is exact there because every node is at 0 V with the supply. The settle deck starts VREG 20 mV below the curve's value. Started 10, 20 and 30 mV below, it settled within 0.03 mV of the same VREG at ss_cold in band 0.
