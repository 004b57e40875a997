# CI over its CPU limit with the corner benches

## What failed

`.ci/run` on a clean clone of 17adbac, with the spacing, ripple, interp and monitor benches in the sign-off configuration, had used the eight cores for 21 minutes (about 170 core-minutes) when the loop, model, tuning, ripple and interp benches had finished, with the spacing and monitor benches, the divider, the logic and the three fault reruns still to come. It was on course for about 250 core-minutes against the limit of 200, and it was stopped.

## Cause

Each of the four new benches takes 220 to 440 s of CPU a point at six points, and the spacing, ripple, interp and monitor benches each search their own lock point (60 to 110 s a point), because benches share no results. The ripple fault (the regulator's decoupling returned to VDD) would have rerun the ripple bench at all six points. CPU time also grows under load on this machine: the tuning bench took 512 s at tt in the CI run against 359 s at ss_cold with the machine nearly idle, and the loop points 396 to 497 s against 317 to 407 s.

## Fix

The spacing, interp and monitor benches, whose rows are not met yet, run from benches/outside_ci.toml until their CPU fits, and their rows stand in signoff/pending as not measured in the sign-off run. The circuit fault is now the divider's third stage clocked from Q1, caught by divide_ratio_low on the divider bench, which costs about a tenth of a ripple rerun. The Creg-to-VDD slip gave 6.72 ps against the 5 ps of ripple_jitter at tt and 3.2 GHz on a patched copy (`signoff sim signoff/parade_tap.toml ripple --corner tt --at fin_ghz=3.2`), and it comes back as a fault once the ripple bench is cheaper. The tuning sweeps run at 2 ps and the divider judges three output periods. A cheaper lock search is the next step, because it would cut every one of the four benches.
