# Loop bandwidth above 120 MHz at 2.4 GHz on the phase-step response

## What failed

The loop bench fitted the bandwidth to the settling after PDEN, from the point where the line came within 5 % of a period of lock, and gave 93.4 to 100.6 MHz at 2.4 GHz. Read from the response to the T/16 input step after lock, less the same run without the step, and fitted from its peak down to 5 % of it as the model bench fits its own step, the same circuit gave 125.0, 159.1 and 135.4 MHz at tt, ss_cold and ff_hot at 2.4 GHz, against the 120 MHz of loop_bandwidth_high, and 109.0, 83.1 and 80.4 MHz at 3.2 GHz (schematic, runs /tmp/w/a0 and /tmp/w/n0 of `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --at rspread=S --at cspread=S -j 1`, with the run without the step made by a copy of the bench whose step share was 0).

## Cause

After the settling from the preset, D - T keeps drifting by 0.005 to 0.014 ps a period for tens of nanoseconds, and the CLKDIV pattern adds about 0.1 ps from period to period. The settling fit followed that drift, so it read a slower loop than the response to a small step. The pump current was fixed by band, while the loop gain of one band is about twice as large at its 2.4 GHz lock point as at its 3.2 GHz lock point (bandwidth ratios of 1.9 at ss_cold in band 0 and 1.7 at ff_hot in band 3 on this reading), so no pump code met both rates of one band: at ss_cold a code low enough for 2.4 GHz took 3.2 GHz under 60 MHz, and the model, which put ss_cold at 3.2 GHz at 64 MHz, would have left model_bandwidth_low.

## Fix

The loop bench repeats its transient without the input step, checks that the two runs agree to the last digit before the step, and fits the difference. Two cheaper readings were tried first and dropped: a baseline from the 16 periods before the step (a line and the CLKDIV pattern), which read 134 to 153 MHz where the subtracted run gave 109 to 125 MHz at tt, because the drift is not a line; and two branches restarted at the step from the node voltages of the run (wrnodev with .ic), whose restart moved D - T by 7 ps and read 88 against 109 MHz at tt and 3.2 GHz.

The sink units of pt_cp and its replica now take their bias from a tracking reference, a degenerated nmos_sram device on VCTRL mirrored into a copy of the VBN diode, so the pump current falls with the lock point as the input rate falls within a band. A floor of about a sixth of the bias comes from VBP, because without it the pump all but stopped near VL and the model's logic bench saw LOCK with the line still 6 % long after a stopped line. Between the 3.2 and 2.4 GHz lock points the current falls to 0.78 at ss_cold and 0.63 at ff_hot, and code 2 serves every band (doc/attempts/loop_bandwidth_high.md). The model's phase detector offset had to be taken with the pump current at the detector deck's own VCTRL, because the cloop deck's slope at a lower VCTRL had put it at 18 ps at ss_cold, where three rate changes then never locked again in the model.
