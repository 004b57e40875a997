# Model step response leads the transistor loop by two periods

## What failed

The loop bench compares D - T per period of its transistor run with the model on the same stimulus. In `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt3` (schematic), model_error_pct was 135.1 % at 2.4 GHz and 156.4 % at 3.2 GHz, against the 20 % of the specification's model agreement row.

## Cause

After the late T/16 input step, the transistor line first gets shorter (by 1.75 ps at 2.4 GHz and 1.82 ps at 3.2 GHz, relative to the static error), and its response peaks two to three periods later. The model's response peaks in the first period after the step. The peak heights are close (4.35 ps in the run and 4.12 ps in the model at 2.4 GHz), so most of the figure comes from the timing. In the model the charge of a period sets the delay of the next one at once. In the circuit the pump acts while the edge launched in that period is already in the line, and VREG follows VCTRL through the follower.

## Fix

The edges deck now measures what the model lacked, and the model follows each edge with it (see the model guide, section Edge timing). It gives the share of a VCTRL step that each later edge sees, the same for the lead-in stages ahead of P0, the ratio of the lead-in change to the line change, and the faster edges after a longer input interval. The fit also moves the band curves along VCTRL to the VREG that the edges deck settles to, because the line deck's short steps read the line short. The figures of each attempt are in the attempts on model agreement.
