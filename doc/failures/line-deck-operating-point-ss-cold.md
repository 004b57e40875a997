# Operating point of the line decks at ss_cold

## What failed

The first run of the ripple bench at ss_cold and 3.2 GHz stopped before its transient. The deck held pt_inbuf, pt_bias, pt_core and the lane interpolator, with VCTRL set by a source at VREFSR (0.488 V). ngspice reported "Transient op failed, timestep too small" after gmin stepping and source stepping had both failed, and every node voltage was NaN. The same deck converged at tt and ff_hot.

## Cause

The deck contains pt_bias, whose reference has a second solution at zero current, and the pt_sampler latches of pt_core, whose internal nodes are set only by leakage while their clocks sit at an intermediate level. At −40 °C there is too little leakage to pin those nodes, which is the failure that the divider and pump benches met before.

## Fix

The lock point runs (python/parade_tap/lockpoint.py) and the ripple deck now set `.options rshunt=1e9 itl1=1000 itl6=100`, as the spacing bench does. A shunt of 10 Gohm was enough for the first failing run but not for band 1 at 2.4 GHz. The 1 Gohm shunt draws at most 0.7 nA from a node, which is far below the net leakage of about 12 nA that the ripple bench sees on C_loop at tt. Any new deck that puts pt_bias and pt_core together should carry the same options.
