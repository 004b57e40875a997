# The fit's settle deck ran twice at tt

## What failed

Every fit at tt on record (the model, loop and logic benches) ran the settle_low deck twice. With VREG held 20 mV low by `.ic` in band 2, KLU found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all ended in NaN node voltages after 5,103 Newton iterations, about one whole run's work, before the runner repeated the deck on the default solver. The deck took 17 to 26 s of CPU against 8 to 12 s at the other corners.

## Cause

The deck starts VREG below its settled level so that the follower pulls it up, and with KLU's ordering the operating point from that start did not converge at tt.

## Fix

The settle decks run on the default solver, which converged at every corner and gave the same settle figures to every printed digit. It costs 133 to 565 more operating-point iterations at ss_cold and ff_hot, where KLU had converged.
