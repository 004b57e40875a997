# Loop bandwidth at the temperature crossings

## What failed

The model bench put the loop bandwidth far outside the specification's 60 to 120 MHz at both temperature crossings. At ss models, 0.665 V and 125 C it gave 24.6 to 40.4 MHz over the input range (model_bandwidth_low missed), and at ff models, 0.735 V and -40 C it gave 184.3 to 251.4 MHz (model_bandwidth_high missed). The judged corners give 63.8 to 105.4 MHz in CI 31002c2. Runs: `python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, ss_hot/model and ff_cold/model. The transistor loop agrees. At ss and 125 C it gave 24.02 and 26.27 MHz at 2.4 and 3.2 GHz and did not lock by the bench's rule, since D - T still moved -0.79 to +0.27 ps and -2.68 to -0.82 ps over the last 20 periods (lock_all missed). At ff and -40 C it locked at both rates, with 329.5 MHz at 3.2 GHz and a step response at 2.4 GHz that rang (+8.61, +9.53, +5.79, +2.21, -0.20, -0.86 ps), too fast to fit. Runs ss_hot/loop_2.4, ss_hot/loop_3.2, ff_cold/loop_2.4 and ff_cold/loop_3.2 of the same folder.

## Cause

The pump current is V_GS of an nmos_lvt device over R_ref (pt_bias), and that V_GS falls as temperature rises. The judged corners pair the slow models with cold and the fast models with hot, so the process and temperature shifts of V_GS largely cancel there. The crossings add them instead. The unit current of pt_bias on the start-up deck was 2.97 µA at ss and 125 C and 5.35 µA at ff and -40 C, against 3.62 µA at ss_cold, 4.32 µA at ff_hot and 4.01 µA at tt, and I_up at ICP code 2 and 0.46 V followed it (55.7 and 101.4 µA against 67.3 and 82.5 µA). At ss and 125 C the lock points also sit high in their bands (VCTRL 0.58 V at 2.4 and 3.2 GHz against VH = 0.605 V), where the line's delay moves least with VCTRL, which lowers the bandwidth further.

## Fix

Not mended in this study. The pump reference that follows C_loop and the input rate (a switched capacitor charged to a fraction of VDD, design review G1 and P1) has no V_GS in its current, so it removes the temperature term as well as the passive spreads. It must be checked at these two crossings as well as at the judged corners.
