# Spacing error of the locked loop at ff_hot and 2.4 GHz

The loop bench takes the worst of the eight spacings of the last locked cycle, P7 to the next P0 included, against the specification's 4 ps. Every run below is a schematic run with no mismatch.

| Attempt | What changed | ff_hot 2.4 GHz | Other points | Run |
|---|---|---|---|---|
| 0 | Sign-off state | 4.06 ps (static error 4.35 ps) | 1.12 to 2.35 ps | `.ci/run` on a clean clone of dacb772 |
| 1 | Δ_SR 0.267 VDD, pump codes 56 to 88 µA, ICP by band 2, 3, 3, 2 | 3.20 ps (static error 3.36 ps) | 1.08 to 1.74 ps | `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=2.4 --out /tmp/pt/corners/l1_ff24 -j 1` |
| 2 | Band curves moved to the settled VREG, preset 8 % short | 4.05 ps (static error 3.47 ps) | 1.49 to 2.16 ps | the same with `--out /tmp/pt/corners/l2_ff24` |

The worst spacing is the wrap from P7 to P0 (+4.06 ps in attempt 0), which carries 7/8 of the static error, and the CLKDIV ripple moves the cycle that is measured by up to 1.2 ps between runs. The row follows the static phase error at ff_hot (doc/attempts/static_phase_error.md).
