# band_overlap

The specification asks that adjacent bands overlap by at least 10 % of the control range at every corner.

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | First-cut band loads (1.6 fF a unit) and the tuning bench clocked at 2.8 GHz | tt: 44.3 %. ss_cold: no figure, because bands 2 and 3 passed no edge below VCTRL 0.605 V | `signoff sim signoff/parade_tap.toml tuning --corner tt` and `--corner ss_cold`, schematic |
| 2 | The tuning bench clocked at 2.4 GHz, the lowest input frequency, so that slow bands pass edges | ss_cold: no figure. Band 3 is 657 ps at VH, already longer than the 417 ps of 2.4 GHz, and gives one point in the window | `signoff sim signoff/parade_tap.toml tuning --corner ss_cold`, schematic |

At ss_cold the stage is about 1.8 times slower than at tt, and the band unit of 1.6 fF moves the delay by more than the control range can take back. The next attempt is a smaller band unit, or units scaled so that band 3 at VH stays below 417 ps at ss_cold, which the ff_hot budget for band 3 at VREG_LO (57 ps a stage) must still allow.
