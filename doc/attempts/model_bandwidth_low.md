# Model bandwidth below 60 MHz at ss_cold

The model bench gives the least bandwidth over nine input frequencies from 2.4 to 3.2 GHz at each corner, in the band that the search accepts and at that band's ICP code. The specification's model bandwidth low row asks for at least 60 MHz.

| Attempt | What changed | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| 0 | Sign-off state: Δ_SR 0.243 VDD, pump codes 46 to 76 µA, ICP by band 2, 2, 3, 3 | 65.3 MHz | 56.8 MHz (band 0, ICP 2, 3.2 GHz) | 83.2 MHz | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56, 68, 76 and 88 µA, ICP by band 2, 3, 3, 2 | 77.0 MHz | 67.0 MHz | 83.6 MHz | `signoff sim signoff/parade_tap.toml model --corner CORNER --out /tmp/pt/corners/m1_CORNER -j 1` (ss_cold: `m2_ss_cold`) |
| 2 | Attempt 1 with the band curves moved to the settled VREG | 85.9 MHz | 67.1 MHz | 83.8 MHz | the same with `m3_CORNER` |
| 3 | Settle decks at the lock point of each clock, on the resized line cells (pt_stage, pt_tapbuf, pt_restore and pt_reg as they stood uncommitted in the working tree) | 84.5 MHz | 64.2 MHz (band 0, 3.2 GHz) | 77.4 MHz | `signoff sim signoff/parade_tap.toml model --corner CORNER --out /tmp/pt/corners/m4_CORNER -j 1` (ss_cold: `m6_ss_cold`) |

In attempt 1 band 0 at ss_cold takes code 2, which gives 67.3 µA there against 58.5 µA from the old code 2, and the row is met at every corner. The greatest bandwidth stays at or under 107.9 MHz, so the model keeps the 10 % margin on both sides. The C_loop fault (C_loop a decade small) still fails the model bandwidth high row, with bw_max_mhz = 1600 at tt, from `signoff sim signoff/parade_tap.toml model --corner tt --out /tmp/pt/corners/fault_tt -j 1` run in a copy of the tree with the fault's patch applied.

In attempt 3 the row is met at every corner, but ss_cold at 3.2 GHz is 2.8 % short of the 66 MHz margin. The settle deck moved the ss_cold lock points up by about 20 mV against attempt 2, where S is smaller. Band 0 would need about 72 µA at ss_cold (code 2 gives 67.3 µA) for the margin, and the 2.4 GHz figure (100.2 MHz) leaves room for it.
