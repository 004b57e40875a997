# Bands 0 and 1 barely overlap at ff_hot within the search windows

## What failed

Judged over the windows that the band search accepts, bands 0 and 1 overlap by only 6.3 % of the control range at ff_hot, against the 10 % of band_overlap. Band 0 runs from 77.0 ps at VH (0.675 V) to 107.8 ps at VREFSR (0.539 V), and band 1 starts at 102.9 ps at VH, so the two share only the delays from 102.9 to 107.8 ps, about 17 mV of VCTRL in each band (`signoff sim signoff/parade_tap.toml tuning --corner ff_hot -j 1`, schematic, attempt 4 of band_overlap). Over the whole window VL to VH the same pair overlapped by far more, which is how the bench before attempt 4 gave 55.6 % at ff_hot.

## Cause

At ff_hot the line is fast and its delay changes little with VCTRL near VH, where S = d ln D / dVCTRL is about 2.4 /V in band 0. Band 1 is 1.34 times slower at VH, so band 0 needs about ln(1.34) / 2.4 = 0.12 V below VH to reach band 1's shortest delay. The accepted window of bands 0 to 2 is only VH - VREFSR = 0.136 V, because Δ_SR is 0.267 VDD and VH lies 60 mV below VDD, which leaves about 17 mV of overlap. Bands 1 and 2 (13.3 %) and bands 2 and 3 (21.3 %) fare better, because S grows with the band.

## Fix

Not fixed, because the search threshold, the band step and the line sizes are outside the tuning bench and every other figure rests on them. The pair needs about 10 mV more accepted window, so a Δ_SR of at least 0.206 V at ff_hot, or a smaller delay step between bands 0 and 1. The band rule of the architecture already gives 211 mV at ff_hot against the 196 mV in use, and the model's search check allows up to 335 mV there (Control logic, Search threshold). A ratio of 0.285 VDD would give 209 mV at ff_hot, 200 mV at tt and 190 mV at ss_cold, inside the greatest Δ_SR of 335, 281 and 284 mV at those corners. At ff_hot no input frequency from 2.4 to 3.2 GHz locks in bands 0 to 2, because their accepted windows end below 196 ps, so the search ends in band 3 there.
