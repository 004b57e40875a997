# Preset settling in the cloop deck taken with the pump running

## What failed

The first version of the preset runs in the cloop deck, run at tt through `model.fit.run_deck` before commit 2bf71c0, gave 1.89 ns to 1 - 1/e and 3.71 ns to 1 - 1/e² from 0 V, and 1.58 and 1.76 ns from VDD. The second pair is far from the ratio of 2 that a first-order settling gives.

## Cause

The preset transients reused the INC and DEC sources of the slope transient, whose windows are fixed in time. The pump sourced from 0.1 to 1.1 ns and sank from 1.3 to 2.3 ns of every later transient, so it pushed VCTRL up during the first part of the preset and pulled it down during the second.

## Fix

A deck parameter pump_on holds INC and DEC low after the slope transient. The preset then settles at first order: 1.67 and 3.25 ns from 0 V and 1.57 and 3.13 ns from VDD at tt. The fit refuses a deck whose second time is not 1.7 to 2.3 times the first, so a settling shaped by anything but the divider fails the fit.
