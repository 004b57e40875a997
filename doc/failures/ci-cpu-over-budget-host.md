# CI over its CPU limit on a slower host

## What failed

The project's CI ran `.ci/run` on the work of CI 2ecae46 (the same decks and benches, with records added after it) and printed 200 core-minutes and 68 minutes of wall time, against the limit of 200 core-minutes, so `.ci/run` exited 1 after 4081 s. The same work had printed 165 core-minutes and 56 minutes on the host of CI 2ecae46, and every figure and planted fault came out as there.

## Cause

The host ran about a fifth slower (200 against 165 core-minutes, 68 against 56 minutes), with three benches at once as before. The CPU of a bench point follows the host: on this project's machine the interp point at tt and 2.4 GHz took 311 s in CI 2ecae46 and 465 s on 24 December with one other bench running, with the same deck and the same figure (4.805 ps). The records hold hosts from that of CI f581e63 (309 s for the same point) to one a third slower (CI 020a8bc, doc/failures/ci-cpu-over-budget.md), so 165 core-minutes on a fast host leaves no room for a host a fifth slower.

## Fix

The interp and monitor sweeps run at a 2.5 ps step in place of 2 ps, which moved no interp figure by more than 0.07 ps and no monitor figure by more than 0.02 codes (doc/attempts/bench_cpu.md, "Cuts after the host a fifth slower"). The ripple decks at 2.5 ps moved the figure by up to 0.13 ps at ss_cold and were not kept. The cuts take about 5 core-minutes off a run at the speed of CI 2ecae46, to about 158. CI 4e4d0cb, the clean-clone run after them on this project's machine, printed 214 core-minutes and 72 minutes and exited 1 on the budget alone, because that host ran the unchanged benches 1.35 times slower than the host of CI 2ecae46 (doc/attempts/bench_cpu.md, "CI 4e4d0cb"). No cut that keeps the figures within their discretisation error is left in the records, so bench_cpu stays on the pending list with the host's speed beside the figure, and the run lands only on a host up to about 1.26 times slower than that of CI 2ecae46.

## Again on the work of CI 4e4d0cb

What failed: the project's CI ran the work of CI 4e4d0cb and printed 224 core-minutes and 76 minutes, so `.ci/run` exited 1 on its budget after 4565 s; every figure and planted fault came out as in CI 4e4d0cb.

Cause: the same as above. The work had printed 214 core-minutes on this project's machine, itself 1.35 times slower than the host of CI 2ecae46, and the project's host ran about 5 % slower again. Every cut that kept the figures the same had been taken, and the records showed that each bench point's CPU is its device count times its time points at the step cap times about three and a half Newton iterations, none of which the earlier rounds could lower without moving a figure.

Fix: the cuts of doc/attempts/bench_cpu.md, "Cuts after the project's CI at 224 core-minutes": Newton tolerances loosened where the figures stayed within their stated tolerance (loop transient, interp sweep, tuning decks), each seed's first warm run at 3 ps, the ripple bench's lowest lock run once where it is the 2.4 GHz lock point, and the divider settled for one output period. They come to about 16 core-minutes at the CPU of CI 4e4d0cb, about 7.5 %, which is less than the 11 % by which the project's host overran; the clean-clone run after them on this project's machine, CI 9c635b3, printed 200 core-minutes and 68 minutes and exited 1 on the budget alone (more than 12,000 s), because the bench points that did not change ran up to 29 % slower than in CI 4e4d0cb (doc/attempts/bench_cpu.md, "CI 9c635b3"). bench_cpu stays on the pending list.

## Again on the work of CI 1bc415d

What failed: the project's CI ran the work of CI 1bc415d, with the loop bandwidth read on the phase-step response less the same run without the step, and printed 220 core-minutes and 74 minutes, so `.ci/run` exited 1 on its budget after 4472 s.

Cause: the loop bench ran its whole transient twice, with and without the step, so every loop point repeated the settling and the lock window before the step, about 70 % of each transient. The loop bench took 94.1 core-minutes in CI 1bc415d against 44.3 in CI 9c635b3.

Fix: the loop bench runs the transient once up to the step cycle in the ngspice library, forks there, and goes on with and without the step from the same state (doc/attempts/bench_cpu.md, "Branched loop transient"). Side by side with the two separate runs a point took about 0.7 of its CPU, which takes the loop bench to about 66 core-minutes and the run to about 202 at the speed of CI 1bc415d.
