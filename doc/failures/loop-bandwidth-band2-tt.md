# Loop bandwidth below its window at tt and 3.2 GHz

## What failed

With the band chosen by the search rule on the fitted model, `signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/h4/tt3` (schematic) locked at 3.2 GHz in band 2 at VCTRL 0.591 V and measured a bandwidth of 57.0 MHz, below the 60 MHz of the specification's loop bandwidth row. At 2.4 GHz it locked in band 3 at VCTRL 0.570 V with 65.2 MHz. The step responses of both runs decay as slowly as the settling does.

## Cause

The search threshold moves the lock point up to within Δ_SR of the top of the window, where S is lowest. The first sign-off locked these points in bands 0 and 1 near VCTRL 0.48 V and measured 89 to 129 MHz there. The model predicts 65.3 and 72.3 MHz at the new lock points with the pump fitted at ICP 3.

## Fix

The pump codes were resized to 56, 68, 76 and 88 µA, and bands 1 and 2 take code 3. With Δ_SR at 0.267 VDD and the settled curves, tt locks at 3.2 GHz in band 1 and measured 84.3 MHz (`signoff sim signoff/parade_tap.toml loop --corner tt --out /tmp/pt/corners/l2_tt -j 2`, schematic). The same run gave 119.6 MHz at 2.4 GHz in band 2, close to the upper limit (doc/attempts/loop_bandwidth_high.md).

Earlier notes: The pump current of bands 2 and 3 must rise for these points, through icp_by_band or the pump's unit current, and the model must check the whole input range at every corner before the change is simulated on transistors.
