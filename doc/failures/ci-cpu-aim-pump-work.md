# CPU aim for the pump work missed

## What failed

The sign-off run was to come down to at most 165 core-minutes on eight cores at the host speed of the studies' review, so that the pump reference's loop points and the band unit's tuning runs fit under the limit of 200 later, also on two cores. CI 2ecae46 printed 165 core-minutes and 56 minutes of wall time, which is about 176 at that host speed.

## Cause

Every cut that leaves the figures as they are was taken (doc/attempts/bench_cpu.md, "Cuts for the pump work"), and they add up to about 7 core-minutes a run. What remains is the evaluation of the transistor models at the time step each figure needs. A larger step moved the ripple figure by up to 0.085 ps, the line deck's delays by 1.3 %, the loop's static error by 0.12 ps and its bandwidth by 2.8 %, and the spacing bench's pump charge by up to 0.06 fC. The flow's detailed router spends about 160 s in two full passes that no placement tried could avoid.

## Fix

None within the benches as they stand. The pump work must pay for its two loop points and its settled reference start with cuts of its own, and the bench_cpu row on the pending list carries the shortfall until then.
