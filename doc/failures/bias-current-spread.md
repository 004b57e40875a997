# pt_bias unit current spread over the corners

## What failed

The first reference set its current as V_GS of a unit sink stack over Rref, with single-device PMOS mirrors. In a supply ramp of the schematic the unit sink current was 0.82 of its tt value at ss_cold and 1.27 at ff_hot. Because C_loop moves with cspread the other way, the pump current over C_loop spread by 2.3x between those corners, which uses up most of the range that the ICP trim and the bandwidth window can absorb.

## Cause

Rref scales with rspread (1.2 at ss_cold, 0.8 at ff_hot), while V_GS of the stack at 2 µA a fin moves by only +10 % and -14 %. The single 20 nm mirror devices added a few percent more through channel-length modulation, because the diode and the output sit at different drain voltages.

## Fix

The current is now set by V_GS of one nmos_lvt device at 1 µA a fin, whose corner shift (+14 % at ss_cold, -21 % at ff_hot) follows rspread closely. The PMOS mirrors are stacks of two devices. With Rref = 65 kΩ, `python3 benches/blocks/bias_startup.py` gives a unit sink current of 3.62 µA at ss_cold, 4.01 µA at tt and 4.32 µA at ff_hot (schematic).
