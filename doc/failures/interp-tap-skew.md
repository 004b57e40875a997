# Interpolator delay alternates between even and odd taps

## What failed

On the transistor tap lines at the tt lock point (2.4 GHz, band 2, VCTRL 0.5309 V), the interpolator took 3.9 ps longer from a tap on the odd mux than from a tap on the even mux. With every code held for 4 ns, CKOUT followed the differential crossing of its tap line by 86.6 ps at code 0 (tap 0, even mux), 90.5 ps at code 16 (tap 1, odd mux) and 86.8 ps at code 32 (tap 2, even mux). The tap lines themselves were within 1.2 ps of T/8. The whole sweep of the interp bench therefore reads sectors 0 and 2 long and sectors 1 and 7 short, and the endpoint INL reached 4.88 ps against the 4 ps limit of the specification.

With the stand-in taps of the interpolator block bench (equal PH and NH edges through 200 Ω) the same cell gave a sector span of 52.11 ps against a tap spacing of 52.08 ps, so the cell alone has no even and odd difference.

## Cause

The single-ended edges of a tap pair are skewed, and the skew changes sign from one tap to the next. At code 0 PH0 rose 10.0 ps before NH0 fell, while at code 16 PH1 rose 5.6 ps after NH1 fell, and PH2 again led NH2 by 5.9 ps. Each pt_stage drives OUTP from INN and OUTN from INP, so the true and complement rails swap at every stage and a skew between them alternates along the line. The keepers of the stage only shrink it.

The PMOS pairs of the interpolator answer the single-ended edges as well as the differential crossing. When PH rises first, both devices of the pair are turned off for a few picoseconds, the tail node rises and its charge goes into OUTP when NH falls, which speeds the summing edge. When NH falls first, both devices conduct together and nothing is gained. The even mux only ever sees even taps, so the difference appears as a delay offset between the two muxes.

## Fix

Not fixed yet. The skew is best removed where it is made: a cross-coupled pair across PH and NH on the VREG supply of pt_tapbuf, as the stage already has on its outputs, would align the two rails before they reach any lane. pt_interp has no VREG port, so it cannot hold such a pair itself. The runs are in the interp bench (`signoff sim signoff/parade_tap.toml interp --corner tt`) and in static runs of the same deck with one code held.
