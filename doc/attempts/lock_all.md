# Lock at every corner and input frequency

The loop bench counts a point as locked when the spread of D - T over the 20 periods before the phase step is at most 1 ps, HL reads 001, RAILHI and RAILLO are low and VCTRL lies in the band's window. The specification's lock_all row needs this at all six points. Every run below is a schematic run.

| Attempt | What changed | tt 2.4 / 3.2 | ss_cold 2.4 / 3.2 | ff_hot 2.4 / 3.2 | Run |
|---|---|---|---|---|---|
| 0 | Sign-off state | 1 / 1 | 0 / 1 | 0 / 1 | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56 to 88 µA, ICP by band 2, 3, 3, 2 | 1 / 1 | 1 / 1 | 0 (spread 1.13 ps) / not run | `signoff sim signoff/parade_tap.toml loop --corner CORNER --out /tmp/pt/corners/l1_CORNER -j 2` (ff_hot: `--at fin_ghz=2.4 --out /tmp/pt/corners/l1_ff24 -j 1`) |
| 2 | Band curves moved to the settled VREG of the settle deck, held in band 1 at ss_cold, preset 8 % short | 1 / 1 | 0 (spread 1.30 ps) / 1 | 0 (spread 1.17 ps) / 1 | the same with the l2_ folders |
| 3 | Settle decks at the lock point of each clock (band 0 at ss_cold), on the resized line cells that stood uncommitted in the working tree | not run | 0 (spread 1.10 ps) / 1 | not run | `signoff sim signoff/parade_tap.toml loop --corner ss_cold --out /tmp/pt/corners/l6_ss_cold -j 2` |
| 4 | Line sized for matching (stage and tap buffer fins doubled, restorer pair doubled on half the tail), rail samplers on VCTRL directly | 1 (spread 0.89 ps) / 1 (0.85 ps) | 0 (spread 1.10 ps) / 1 (0.61 ps) | 1 (spread 0.98 ps) / 1 (0.73 ps) | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --out /tmp/pt/loop2/RUN -j 1`, with RUN one of b_tt24, b_ff24 (run on commit 50b0b97, the same cells and an earlier lock search), h_ss24, h_tt32, h_ss32 and h_ff32 (commit 8f90e3f) |
| 5 | RAILHI and RAILSR read VCTRL through 100 kΩ and 100 fF each | 0 (D - T +8.8 to +19.8 ps) / not run | 0 (+16.4 to +27.7 ps) / not run | 0 (+2.6 to +11.3 ps) / not run | the same with RUN tt24, ss24 and ff24 (see the failure note on the rail filter start) |
| 6 | Attempt 5 with the filter nodes set to the preset VCTRL by `.ic` in a copy of the loop bench | not run | 1 (spread 0.89 ps) / not run | 1 (spread 0.80 ps) / not run | the same with RUN x_ss24 and x_ff24 |

## ss_cold at 2.4 GHz

In attempt 2 the settle deck was held in band 1, the slowest band that reaches the tuning period, while the loop locks in band 0. The band 0 line draws more current at the same VREG, so the shift was 9.5 mV where the loop needed about 25 mV, the preset 8 % short on the moved curve started the line long, and the error still drifted in the lock window. The settle deck now holds the lock point that the search rule gives on the curves at each of its two clocks, which is band 0 at ss_cold. There it gave a shift of 28.6 mV at 2.4 GHz (`signoff sim signoff/parade_tap.toml model --corner ss_cold --out /tmp/pt/corners/m5_ss_cold -j 1`).

In attempt 3 the model put the lock VCTRL within 4 mV of the run at both frequencies, and the 2.4 GHz line started 8 % short as intended, yet D - T still spread over 1.10 ps in the lock window, with a static error of 0.68 ps. The spread at this point now has the same source as at ff_hot.

## ff_hot at 2.4 GHz

The error repeats a pattern of eight periods, one CLKDIV cycle, with a spread of 1.1 to 1.2 ps in every attempt (see the failure note on the CLKDIV ripple at ff_hot). The pump changes did not move it, because it comes from the rail samplers on VCTRL.

## The rail filter

In attempt 4 the pattern that repeats every CLKDIV cycle was 0.94 ps peak to peak at ff_hot and 2.4 GHz, 0.92 ps at ss_cold and 2.4 GHz and 0.84 ps at tt and 2.4 GHz. It is taken as the mean of each of the eight periods of the CLKDIV cycle over the lock window, after a straight-line drift is removed. ff_hot at 2.4 GHz now passes with 0.02 ps to spare, so it is not a stable pass.

An RC of 100 kΩ and 100 fF between VCTRL and each rail sampler input cut the CLKDIV kick on VCTRL from ±256 to ±8 µV at ff_hot in a deck of the two samplers alone, and in the loop (attempt 6) it cut the pattern to 0.29 ps at ff_hot and 2.4 GHz and to 0.31 ps at ss_cold and 2.4 GHz, where the point then locked with a spread of 0.89 ps. The loop bench starts with `uic`, so the two new nodes start at 0 V and drain C_loop for the whole run (attempt 5). The filter is therefore out of pt_dll until the loop bench sets `.ic` on v(xdut.vctrlhi) and v(xdut.vctrlsr) to the preset VCTRL.

The filter is in pt_dll again (commit 5e99efa), with the loop bench setting `.ic` on both filter nodes. In `.ci/run` on a clean clone of 17adbac every loop point locked (tt, ss_cold and ff_hot at 2.4 and 3.2 GHz); that run was stopped after the loop had finished, because its CPU was heading past the CI limit.
