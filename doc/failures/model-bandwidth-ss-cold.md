# Model bandwidth below 60 MHz at ss_cold and 3.2 GHz

## What failed

The model bench at ss_cold (run `signoff sim signoff/parade_tap.toml model --corner ss_cold --out /tmp/pt/h2/ss_cold_3 -j 1`, model fitted from the schematic block decks) gave bw_min_mhz = 56.92 at 3.2 GHz, against the specification's 60 MHz. The search accepts band 0 at every input frequency there, with ICP 2, and the bandwidth falls from 87.7 MHz at 2.4 GHz to 63.5 MHz at 3.1 GHz and 56.9 MHz at 3.2 GHz.

## Cause

At 3.2 GHz band 0 locks at VCTRL 0.538 V, the highest lock point of the corner and close to the top of the window. S = d ln D / dVCTRL is smallest there, and the pump current of ICP 2 does not make up for it. The fitted band curve has its points 66 mV apart (0.539 V and 0.605 V), so S at this lock point rests on the interpolation between two points. A linear interpolation of log D gave 44 MHz there and 87 MHz just below the point, which shows how much the figure depends on the curve's resolution near the top.

## Fix

Band 0 now takes ICP code 2 of the resized pump, 67.3 µA at ss_cold in place of 58.5 µA. The model gives 67.1 to 103.3 MHz at ss_cold over the input range (`signoff sim signoff/parade_tap.toml model --corner ss_cold --out /tmp/pt/corners/m3_ss_cold -j 1`), and the loop bench measured 66.4 MHz at 3.2 GHz on the schematic (doc/attempts/model_bandwidth_low.md).

Earlier notes: The levers are a larger ICP in band 0 at this corner or a pump current that rises with the input frequency (architecture, "Loop dynamics"), and a finer VCTRL step in the line deck near the top of the window so that S is measured rather than interpolated. The model now interpolates log D with a monotone cubic, which keeps S continuous between the points.
