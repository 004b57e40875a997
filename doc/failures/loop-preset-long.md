# Loop preset from the fitted curve starts the line long

## What failed

In `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt` (schematic), the point at 3.2 GHz was preset in band 2 where the fitted curve put the line 5 % of a period short. The line started 12 ps longer than the period instead. VCTRL first fell by 10 mV, D - T rose to +50 ps, and it was still 0.4 ps from settled when the lock window began, so loop.locked was 0 and no bandwidth was fitted.

## Cause

The band curves of the model fit read the line shorter than it runs in the loop: at VCTRL 0.58 V in band 2 the fitted delay is about 296 ps, and the loop run measured about 324 ps. In band 3 at 2.4 GHz the same error was about 10 ps, and at ff_hot and 3.2 GHz a preset 12 % short on the fitted curve left the line only 3.8 % short, an error of 8 % of the period. A line that starts longer than a period gives an FB edge that the PFD pairs with the following REF edge, so the pump lengthens the line before it turns round.

## Fix

The preset is now 15 % of a period short on the fitted curve, which leaves the line short with a curve error of 9 %. Because a settling from that far runs where S is lower, the bandwidth is fitted only to the part of the settling within 5 % of a period from lock.

At ss_cold the curve error is larger still. In `signoff sim signoff/parade_tap.toml loop --corner ss_cold --out /tmp/pt/h4/ss_cold2` (schematic) the preset 15 % short started the line 22.6 ps long at 2.4 GHz and 8.0 ps long at 3.2 GHz, errors of 20 % and 18 % of the period, and D - T first rose to +116 ps and +48 ps. The bandwidth is therefore fitted from whichever side the settling comes, once it is within 5 % of a period from lock, and the sign of the step response is the check for swapped taps. In the same run at 2.4 GHz the error still drifted by 0.2 ps over the lock window after that excursion, and with the CLKDIV ripple the spread was 1.03 ps, so loop.locked was 0 there. The fit is open: the curves must come closer to the line in the loop, since the band choice and the preset rest on them.

The curve error is now fitted. The line deck steps VCTRL down every 0.7 ns, and the follower pulls VREG down only through the line current, so the deck reads VREG above its settled value, and the follower's V_GS also grows with the input rate. The lock VREG of the six loop points matched the curves within 1 to 4 mV, while their lock VCTRL lay 12 to 31 mV above them. The settle deck holds VCTRL in the band that the search accepts, starts VREG below its settled value, and gives the shift of the curves at 2.4 and 3.2 GHz (doc/model.md). With it the loop bench presets 8 % short, and the lock VCTRL fell within 2 to 8 mV of the model at tt, ff_hot and ss_cold 3.2 GHz (`signoff sim signoff/parade_tap.toml loop --corner CORNER --out /tmp/pt/corners/l2_CORNER -j 2`, schematic).
