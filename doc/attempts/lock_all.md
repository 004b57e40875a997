# Lock at every corner and input frequency

The loop bench counts a point as locked when the spread of D - T over the 20 periods before the phase step is at most 1 ps, HL reads 001, RAILHI and RAILLO are low and VCTRL lies in the band's window. The specification's lock_all row needs this at all six points. Every run below is a schematic run.

| Attempt | What changed | tt 2.4 / 3.2 | ss_cold 2.4 / 3.2 | ff_hot 2.4 / 3.2 | Run |
|---|---|---|---|---|---|
| 0 | Sign-off state | 1 / 1 | 0 / 1 | 0 / 1 | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56 to 88 µA, ICP by band 2, 3, 3, 2 | 1 / 1 | 1 / 1 | 0 (spread 1.13 ps) / not run | `signoff sim signoff/parade_tap.toml loop --corner CORNER --out /tmp/pt/corners/l1_CORNER -j 2` (ff_hot: `--at fin_ghz=2.4 --out /tmp/pt/corners/l1_ff24 -j 1`) |
| 2 | Band curves moved to the settled VREG of the settle deck, held in band 1 at ss_cold, preset 8 % short | 1 / 1 | 0 (spread 1.30 ps) / 1 | 0 (spread 1.17 ps) / 1 | the same with the l2_ folders |
| 3 | Settle decks at the lock point of each clock (band 0 at ss_cold), on the resized line cells that stood uncommitted in the working tree | not run | 0 (spread 1.10 ps) / 1 | not run | `signoff sim signoff/parade_tap.toml loop --corner ss_cold --out /tmp/pt/corners/l6_ss_cold -j 2` |

## ss_cold at 2.4 GHz

In attempt 2 the settle deck was held in band 1, the slowest band that reaches the tuning period, while the loop locks in band 0. The band 0 line draws more current at the same VREG, so the shift was 9.5 mV where the loop needed about 25 mV, the preset 8 % short on the moved curve started the line long, and the error still drifted in the lock window. The settle deck now holds the lock point that the search rule gives on the curves at each of its two clocks, which is band 0 at ss_cold. There it gave a shift of 28.6 mV at 2.4 GHz (`signoff sim signoff/parade_tap.toml model --corner ss_cold --out /tmp/pt/corners/m5_ss_cold -j 1`).

In attempt 3 the model put the lock VCTRL within 4 mV of the run at both frequencies, and the 2.4 GHz line started 8 % short as intended, yet D - T still spread over 1.10 ps in the lock window, with a static error of 0.68 ps. The spread at this point now has the same source as at ff_hot.

## ff_hot at 2.4 GHz

The error repeats a pattern of eight periods, one CLKDIV cycle, with a spread of 1.1 to 1.2 ps in every attempt (see the failure note on the CLKDIV ripple at ff_hot). The pump changes did not move it, because it comes from the rail samplers on VCTRL.
