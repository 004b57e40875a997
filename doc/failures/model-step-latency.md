# Model step response leads the transistor loop by two periods

## What failed

The loop bench compares D - T per period of its transistor run with the model on the same stimulus. In `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt3` (schematic), model_error_pct was 135.1 % at 2.4 GHz and 156.4 % at 3.2 GHz, against the 20 % of the specification's model agreement row.

## Cause

After the late T/16 input step, the transistor line first gets shorter (by 1.75 ps at 2.4 GHz and 1.82 ps at 3.2 GHz, relative to the static error), and its response peaks two to three periods later. The model's response peaks in the first period after the step. The peak heights are close (4.35 ps in the run and 4.12 ps in the model at 2.4 GHz), so most of the figure comes from the timing. In the model the charge of a period sets the delay of the next one at once. In the circuit the pump acts while the edge launched in that period is already in the line, and VREG follows VCTRL through the follower.

## Fix

Open. An edge-kernel model (doc/attempts/model_agreement.md, attempts 1 to 5) brought the figure to 12.9 % at tt 2.4 GHz and 28.9 % at tt 3.2 GHz, but its fit stopped at ss_cold and it was taken out again until the corners are closed. The model needs the latency from the pump charge to the line delay (one period of flight plus the regulator) and the first dip, and the dip that precedes its rise, and the agreement must then be checked again on these runs.
