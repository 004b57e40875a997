# Spacing error of the locked loop at ff_hot and 2.4 GHz

The loop bench takes the worst of the eight spacings of the last locked cycle, P7 to the next P0 included, against the specification's 4 ps. Every run below is a schematic run with no mismatch.

| Attempt | What changed | ff_hot 2.4 GHz | Other points | Run |
|---|---|---|---|---|
| 0 | Sign-off state | 4.06 ps (static error 4.35 ps) | 1.12 to 2.35 ps | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56 to 88 µA, ICP by band 2, 3, 3, 2 | 3.20 ps (static error 3.36 ps) | 1.08 to 1.74 ps | `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=2.4 --out /tmp/pt/corners/l1_ff24 -j 1` |
| 2 | Band curves moved to the settled VREG, preset 8 % short | 4.05 ps (static error 3.47 ps) | 1.49 to 2.16 ps | the same with `--out /tmp/pt/corners/l2_ff24` |
| 3 | Line sized for matching, rail samplers on VCTRL directly | 1.44 ps (static error 1.39 ps) | 0.65 to 1.50 ps | `signoff sim signoff/parade_tap.toml loop --corner CORNER --at fin_ghz=F --out /tmp/pt/loop2/RUN -j 1`, with RUN b_ff24 (commit 50b0b97) and the h_ runs of the other points (8f90e3f) |
| 4 | Attempt 3 with an RC filter at each rail sampler input and `.ic` on its node in a copy of the loop bench | 2.00 ps (static error 1.89 ps) | 1.32 ps at ss_cold and 2.4 GHz | the same with RUN x_ff24 and x_ss24 |

The worst spacing is the wrap from P7 to P0 (+4.06 ps in attempt 0), which carries 7/8 of the static error, and the CLKDIV ripple moves the cycle that is measured by up to 1.2 ps between runs. The row follows the static phase error at ff_hot (doc/attempts/static_phase_error.md).
