# Operating point of the line decks at ss_cold

## What failed

The first run of the ripple bench at ss_cold and 3.2 GHz stopped before its transient. The deck held pt_inbuf, pt_bias, pt_core and the lane interpolator, with VCTRL set by a source at VREFSR (0.488 V). ngspice reported "Transient op failed, timestep too small" after gmin stepping and source stepping had both failed, and every node voltage was NaN. The same deck converged at tt and ff_hot.

## Cause

The deck contains pt_bias, whose reference has a second solution at zero current, and the pt_sampler latches of pt_core, whose internal nodes are set only by leakage while their clocks sit at an intermediate level. At −40 °C there is too little leakage to pin those nodes, which is the failure that the divider and pump benches met before.

## Fix

The lock point runs (python/parade_tap/lockpoint.py) and the ripple deck try three sets of solver options in turn and move to the next only when the operating point fails:

1. `rshunt=1e10 itl1=1000 itl6=100`
2. `rshunt=1e8 itl1=1000 itl6=100`
3. `rshunt=1e9 gmin=1e-11 itl1=1000 itl6=100`

No single set converged at every ss_cold point. The 10 Gohm shunt converged band 0 at VREFSR and at 0.538 V but not band 1 at VREFSR with a 2.4 GHz clock, and the 100 Mohm shunt converged that point and its ripple deck but not band 0 at 0.538 V. The largest shunt current is 7 nA a node, a fraction of a percent of the smallest bias current, and it moves the held VCTRL of the ripple deck by under 0.1 mV over a run. Any new deck that puts pt_bias and pt_core together can take `run_converged` from the same module.
