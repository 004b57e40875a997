# CI over its CPU limit with the crossed points and the flow

## What failed

`.ci/run` on a clean clone of 03d588a printed 215 core-minutes against the limit of 200 and exited 1, with every figure and fault as expected (SIGNOFF OPEN, four faults caught). The cuts made before it (shorter fit decks, the ripple bench's lowest lock once a corner) had been estimated to bring the run to about 165 to 175 core-minutes.

## Cause

The estimate came from bench runs made earlier in the day, when the host was faster. The same spacing point took 305 s of CPU in the morning and 443 s in that run, with the same code (doc/attempts/bench_cpu.md).

## Fix

KLU for every transistor transient that converges with it, with a rerun on the default solver where it stops (doc/failures/cpu-klu-operating-point.md), and at most four benches at once. The run of b1d4067 took 160 core-minutes with the same figures.

## Again with the crossing rows

CI 020a8bc and the project's CI run after it printed 237 and 230 core-minutes with decks unchanged from the 176 core-minutes of CI 31002c2 but for two model points, because the host ran a third slower. The cuts recorded in doc/attempts/bench_cpu.md (section "Cuts after CI 020a8bc") and three benches at once brought CI f581e63 and CI a8c0e44 to 165 and 168 core-minutes on a host about as fast as that of CI 31002c2. A host as slow as that of CI 020a8bc would still put the same work near 210, so bench_cpu stays on the pending list.
