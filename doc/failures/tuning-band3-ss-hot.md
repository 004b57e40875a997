# Tuning bench reads band 3 on the fixed clock at ss and 125 C

## What failed

At the crossing of ss models, 0.665 V and 125 C, the tuning bench stopped with "band 3: delay does not fall steadily as VCTRL rises", so range_low, range_high and band_overlap had no figure there (`python3 tools/crossings.py /tmp/pt/crossings/study2 -j 3`, run ss_hot/tuning, commit f72c143).

## Cause

On the 2.4 GHz clock band 3 gave 499.8 ps at 0.605 V, 571.1 ps at 0.570 V and 568.1 ps at 0.535 V, then 705.5 ps at 0.500 V on its own slower clock. The two lower steps on the fixed clock are 1.37 periods long, and their line still passed the bench's running check, so the fixed clock took them although it does not resolve a delay that long. At ss_cold band 3 stops running on the 2.4 GHz clock below VH (703.8 ps there), so those levels go to the slow clocks. The line itself is sound here: bands 0 to 2 are monotonic, and band 3 on the slow clocks runs from 705.5 to 1110.5 ps between 0.500 and 0.405 V.

## Fix

The delay alone does not tell a good reading from this one. At 0.570 V band 3 read 567 ps on its rising edges and 575 ps on its falling edges, which agree, while at 0.535 V only one rising pair was settled and the P8 edges arrived 61 ps after the edge before where they had been launched 202 ps after it. The line was squeezing its pulses, so each edge was delayed by the edge ahead of it. At the judged corners the 2.4 GHz clock read steps of up to 1.69 periods correctly (band 3 at VH at ss_cold, within 0.7 % of the held run), and there bands 2 and 3 have no 2.4 GHz step below one period at all, so a limit of one period would have moved every judged figure.

The bench now takes a 2.4 GHz step only while every settled arrival keeps the spacing of its launch from the edge before within 25 %. The first step that does not is treated as a step where the line stops, so it and every lower level of the band are measured on the slow clocks. At the judged corners every settled step kept its spacing within 5 %, and the step at 0.535 V gave 0.30. The change is in commit 89b89c7.

| Run | Result |
|---|---|
| `signoff sim signoff/parade_tap.toml tuning -j 3 --out /tmp/pt/tunefix/judged`, schematic | fmin_ghz, fmax_ghz, overlap_pct and every printed table and deck equal to CI 31002c2 at tt, ss_cold and ff_hot |
| `signoff sim signoff/parade_tap.toml tuning --corner ss_cold --at temp=125 -j 1 --out /tmp/pt/tunefix/ss_hot`, schematic | range_low 0.9528 GHz, range_high 5.8494 GHz, band_overlap -1.01 % (missed), 194 s CPU |

At the crossing band 3 runs on the slow clocks from 0.535 V (600.9 ps) down to 0.4067 V (1053.3 ps), and its curve now falls steadily. band_overlap is missed there because bands 0 and 1 do not meet within their accepted windows. Band 0 reaches 265.2 ps at VREFSR, and band 1 is already 267.2 ps at VH. That miss is a property of the line at ss and 125 C, not of the bench.
