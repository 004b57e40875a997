# Interpolator noise deck ran for minutes

## What failed

The first noise estimate at tt and 3.2 GHz (`signoff sim tools/noise.toml noise --corner tt --at fin_ghz=3.2 -j 1 --out /tmp/pt/noise/tt32a`) passed its kick transient in 445 s, then spent over 5 minutes in the interpolator's `.noise` deck without finishing, and the run was stopped.

## Cause

The deck held 24 copies of pt_interp, each with its own pt_bias, one for each bias point, and ran one noise analysis for each copy. Every analysis solves and sums the noise of every device in the circuit, so the cost grew with the square of the copies.

## Fix

The stage and interpolator decks now hold one copy, and `alter` steps its sources through the bias points before each analysis. The interpolator deck at the same bias points then took 10.7 s and the stage deck 0.1 s.
