# Operating point of the pump benches at ss_cold

## What failed

At ss_cold the transient operating point of the deck with pt_bias, pt_pfd, pt_cp and the follower did not converge. ngspice stopped with "Timestep too small; initial timepoint: trouble with node xbias.a", before any time step was taken. pt_bias alone converges at every corner.

## Cause

The reference in pt_bias is a self-biased loop with a second, zero-current solution, and the .ic on VCTRL, the idle node and the replica node leaves Newton few free nodes to settle it. The default iteration limits ran out in source stepping.

## Fix

The block benches first solve pt_bias alone at the corner and pass its node voltages to the larger deck as a .nodeset (`bias_nodeset` in python/parade_tap/blocks.py), and they set `.options itl1=1000 itl6=100 rshunt=1e11`. The larger iteration limits alone were not enough for the leakage deck, and the seeding alone was not enough once the kit inverters of the clock drive were in the deck. The shunt adds 5 pA at 0.5 V to each node, three orders of magnitude below the leakage that the benches measure. A deck that contains pt_bias and holds nodes with .ic at ss_cold needs the same seeding.
