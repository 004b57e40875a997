# Branched loop run with the input clock altered in place

## What failed

The first branched loop transient stopped the run at the step cycle, forked, and in the stepped branch replaced the PWL of the input clock with `alter @vsrc[pwl] = [...]`, a vector of the stepped clock from the branch point on. At every corner point the stepped branch's line stopped after the branch point: the run had no P8 edge after the step, VCTRL ran down to 0.30 V at tt and 2.4 GHz, and the bench printed no bandwidth and no model agreement. The branch without the step ran as before.

## Cause

Two limits of ngspice 45 met here, both seen on an RC load driven by the same clock.

- `alter` leaves a PWL source flat when the new vector holds more than about 60 corners. At 2.4 GHz with the step at cycle 52 of 71 (78 corners), the source never rose again after the branch point, while 58 corners (the step at cycle 57) ran as expected.
- A PWL source sets its next breakpoint only when the run lands on one of its corners. A vector that does not keep the corner already pending leaves every later corner without a breakpoint, and trapezoidal integration then rings after each edge. A gate stepped this way showed the drain current swinging by ±8.9 µA from time point to time point after the gate had fallen.

## Fix

The loop deck carries both clocks from the start, the unstepped one and the stepped one, each as its own PWL source, and a behavioural source passes one of them to the 100 Ω source resistance as chosen by SEL, a DC source at 0. The stepped branch raises SEL to 1 at the branch point, where both clocks are low. Both sources set their breakpoints in both branches, so neither branch loses one. On the RC load the stepped branch gave every edge within 0.01 fs of a whole run of the stepped clock. The branched runner's tests drive an RC low pass from a PWL whose altered vector keeps the pending corner, and compare the branch with a whole run to 10 µV.

Two faults of the runner itself came up on the way. The ngspice library reads the start-up file in the run folder but not the one that SPICE_USERINIT_DIR names, so under signoff the first branched runs had no OSDI model and stopped at the first transistor; the worker now runs the lines of that file itself. ngspice also reports the pause at the stop condition as an analysis error ("pause requested", or at one point an iteration limit), so the worker accepts exactly those three closing lines as the pause and turns them into a note, and fails on any other ending.
