# Monitor sampler decides several picoseconds after its clock edge

## What failed

On the transistor line, the monitor bench found the sweep crossing 1.45 to 2.64 codes below the waveform crossing, and missed monitor_agreement at all three 3.2 GHz points (2.092 codes at tt, 2.153 at ss_cold and 2.639 at ff_hot). The earlier bench with ideal stage outputs gave 1.8 to 2.1 codes at the points it ran, and 2.128 codes at tt 3.2 GHz.

## Cause

pt_sampler_n turns to ones while CKOUT still leads CK by several picoseconds. The last code with no ones and the first code with 16 ones bound that lead, as the sweeps of the monitor bench show (`signoff sim benches/outside_ci.toml monitor --corner CORNER --at fin_ghz=F -j 1`, schematic):

| Corner | f (GHz) | CKOUT - CK, last code of zeros (ps) | CKOUT - CK, first code of ones (ps) |
|---|---|---|---|
| tt | 2.4 | -7.55 | -4.50 |
| tt | 3.2 | -7.36 | -5.02 |
| ss_cold | 2.4 | -9.07 | -6.09 |
| ss_cold | 3.2 | -8.15 | -5.26 |
| ff_hot | 2.4 | -8.48 | -5.65 |
| ff_hot | 3.2 | -8.56 | -6.16 |

The StrongARM samples CK against CKB over the time its tail takes to turn on and DP and DN take to part, which ends several picoseconds after CKOUT crosses VDD/2. That delay is 2.1 to 3.5 codes at 3.2 GHz and 1.4 to 2.8 codes at 2.4 GHz. The sweep crossing is a whole code while the waveform crossing is interpolated, so code_error lies between that delay less one code and the delay itself. The figure therefore passes or fails by where the codes fall against the threshold.

The bench cannot remove it, because the sampler's own clock is CKOUT, and the waveform crossing must compare CKOUT with the input clock that the sampler sees.

## Fix

Not fixed. pt_interp cannot move the sampler's clock without a new port, because the sampler is clocked by CKOUT itself. The fix belongs to the sampler or to its clock in pt_dll: a sampler whose decision follows its clock edge by less than one code (2.44 ps at 3.2 GHz), for example a stronger tail with a shorter integration, or a monitor clock taken one buffer ahead of CKOUT so that it leads CKOUT by the sampler's delay.
