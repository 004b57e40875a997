# Pump mismatch sets a static phase error of about 9 ps

## What failed

In the spacing bench the pump's threshold offsets moved the skew at which the up and down charge balance by a sigma of 9.0 ps at tt and 9.6 ps at ss_cold, both at 2.4 GHz with the first-cut line (pump seeded alone, 8 seeds, `python3 tools/spacing_rank.py --corner tt --fin-ghz 2.4 --dir DIR --seeds 8`). With every group seeded the restored D - T at lock spread from -18 to +34 ps over the 20 seeds, and the wrap spacing P7 to P0 of seed 10 took about -30 ps of it at tt and ss_cold. The architecture budgets 1 ps for the whole static phase error. These figures come from the schematic.

## Cause

The loop locks where the net pump charge per period is zero, so any difference between the up and down currents, and any charge that the switches share into VCTRL, is paid for with a skew at the PFD inputs. With seed 1 alone, offsets scaled by 0.25, 1 and -1 moved the lock skew by +2.9, +11.0 and -9.3 ps from its unseeded -1.9 ps, which is linear in the offsets, so this is mismatch and not a start-up artefact of the bench.

A run of each pump device's one-sigma offset alone, with the pump and PFD driven by REF and FB in phase and VCTRL held (`python3 tools/spacing_rank.py --pump`, described in phase_spacing under Attempt 3), split the error by device. Its linear sum over the bench's seeds matched the pump-alone spacing run with a correlation of 0.99. Nearly nine tenths of the variance came from the replica branch (Nrp 16 fins, Nrn1 and Nrn2 4 fins), which carried an eighth of the main current, so its own current mismatch reached the main source through the matching loop. The rest came from the main source and sink, the ICP legs and the matching amplifier. The idle buffer played a second part: the main up and down mismatch flows through it at idle, so vidle sits that current over the buffer's gm away from VCTRL, and every switch event shares the difference into VCTRL.

Two sizings that were tried showed what does not help. Halving the density of every pmos source (twice the fins at the same current) left each pmos term unchanged, because at this current the devices are far enough in inversion that the current mismatch does not fall with area alone. Shortening the INC and DEC overlap by 3.7 ps (reset taken from the flop outputs through light inverters) left the sum unchanged (5.21 against 5.24 ps), so the pulse width is not the lever either.

## Fix

The replica branch is now a full copy of the main source and sink (56 µA), and the idle buffer runs on a 32 µA tail with 16-fin devices. At tt, 3.2 GHz and ICP 3 the pump's static skew sigma fell from 10.9 to 3.4 ps in the device runs. The rest is the current mismatch of the main devices, which falls only with more current, so the pump alone still takes most of the 4 ps spacing limit on the wrap spacing (runs and analysis in phase_spacing under Attempt 3 and What the limit would need).
