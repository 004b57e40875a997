# Spacing figures moved with a shorter warm-run lead

## What failed

To cut the CPU of the spacing bench, its warm runs were started 0.2 of a period ahead of the measured P0 edge in place of 0.4, with the nominal run and its measured cycle left as they were. At tt and 2.4 GHz the first six seeds then moved by up to 0.53 ps in a single spacing and by up to 0.19 ps in the static error at lock, against the 0.05 ps that a CPU cut may move spacing.error_ps (`signoff sim signoff/parade_tap.toml spacing --corner tt --at fin_ghz=2.4 -j 1 --out /tmp/pt/cpu/sp_g02_tt24` on a copy of 5088c83 with the change, stopped after seed 6, against the sign-off run of 5bcccdd). The nominal run gave the same figures to the last digit in both.

## Cause

A warm run starts every node of the seeded line from the nominal state, so the lead-in stages and VREG first settle toward the seed's own operating point. With the shorter lead the measured cycle still holds part of that settling. In seed 6 the eight spacings then summed to -4.05 ps in place of -0.17 ps, so P0 came round 4 ps early and every spacing moved by about the same 0.5 ps. Seed 3, whose offsets sit close to the nominal state, moved by 0.03 ps at most.

## Fix

The lead stays at 0.4 of a period. A shorter warm run would need a start state closer to the seed's own, which the nominal run cannot give, and the attempt is recorded in doc/attempts/bench_cpu.md.
