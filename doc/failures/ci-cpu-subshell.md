# CI printed no CPU

## What failed

The CI run of the commit before f057b4f printed `ci: CPU used 0 core-minutes` after a run of 18 minutes on 8 cores, so the 200 core-minute limit of .ci/run could never trip.

## Cause

.ci/run called `times` inside a shell function whose output it took with `$(...)`. A command substitution runs in a subshell, and `times` there reports the subshell and its own children, none of which had run the benches.

## Fix

.ci/run now runs `times` in its own shell, writes it to a temporary file and reads the children's line from there; when no figure can be read, the run fails. The CI runs of f057b4f and c1c1f71 on clean clones printed 111 and 107 core-minutes.
