# Interpolator output stuck at ff_hot

## What failed

The first pt_interp had a comparator on pmos_slvt inputs with an NMOS mirror load and a symmetric slvt inverter after it. At ff_hot (FF models, 0.735 V, 125 C) CKOUT did not toggle at all in the interpolator block bench at 3.2 GHz, although the summing nodes swung normally. The same cut also ran its unit tail stacks with only 0.12 V across them at tt, so the 16 tails gave about 108 uA of their 128 uA.

## Cause

The mirror output DB can rise no higher than the comparator tail, which sits one source-gate voltage above the summing node. With slvt inputs at 125 C that put DB between 0.12 V and 0.35 V, which never crossed the 0.37 V threshold of the inverter. The tail headroom was lost in the 8-fin select switches, which dropped 0.13 V at 128 uA.

## Fix

The comparator inputs are pmos_lvt, which lifts the tail and the top of DB to 0.43 V at ff_hot. The first inverter has a one-fin lvt pull-up against a two-fin slvt pull-down, which lowers its threshold into the DB swing at every corner. The tails were cut to one bias unit each (64 uA in all), with 12-fin select switches and 3 kohm loads, so the unit stacks keep 0.21 V at ss_cold. The operating points at tt, ss_cold and ff_hot now give CKOUT at both rails for both input polarities.
