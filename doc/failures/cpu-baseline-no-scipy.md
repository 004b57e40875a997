# Loop and model benches stopped at import in a sign-off run

## What failed

In `signoff run signoff/parade_tap.toml -j 6` on a copy of commit 5bcccdd in /tmp/base, every loop point and every model corner stopped before its first simulation with `ModuleNotFoundError: No module named 'scipy'`, raised where model/loop.py imports `scipy.interpolate`. The run's verdict was SIGNOFF FAIL, and the planted fault cloop_decade_small was reported as failing too, because model_bandwidth_high had no figure without the fault either. The other benches ran and printed their figures.

## Cause

The run called `signoff run` directly, so the packages of requirements.txt, scipy among them, were never installed on the machine. `make signoff` installs them first.

## Fix

Nothing in the project changed. The packages were installed with `python3 -m pip install scipy`, and every later loop and model run here found it. The CPU of the loop and model benches before the cuts in doc/attempts/bench_cpu.md therefore comes from the CI run of 9e49ce2 and from fits run here, not from this run.
