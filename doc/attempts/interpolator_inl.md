# interpolator_inl

The specification asks for an interpolator INL of at most 4 ps over all 128 codes, on a transistor bench, at every corner and at 2.4 and 3.2 GHz.

## How the interp bench measures it

The interp bench runs pt_interp on the tap lines of the transistor line at the lock point that the band search accepts (pt_reg, pt_line and the restorers and samplers of pt_core, the input buffer and pt_bias). The lane inputs come from the RTL decoder in Icarus. After six periods at code 0, the code steps once every T × 129/128, so that each CKOUT edge falls at the same place in its window, a quarter period after the code before it.

Each CKOUT rising edge is timed against the CK rising edge before it. The ideal line rises T/128 a code, and the step from code 127 back to code 0 counts as one step, so the tap spacing of the line and its wrap are part of the figure. `inl_ps` is the largest distance from the endpoint line, which passes through code 0. The bench also prints the best-fit INL (the same line moved to the mean deviation), the DNL, the tap spacing error at the lock point and the deviation of the pure-tap codes 0, 16, … 112.

## Baseline

Every figure is from the schematic, run with `signoff sim signoff/parade_tap.toml interp --corner CORNER -j 1`.

| Corner | f (GHz) | Band | VCTRL (V) | inl_ps (endpoint) | Best-fit INL (ps) | DNL (ps) | Tap spacing error (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 2 | 0.5383 | 4.91 | 3.43 | 0.92 | 0.68 | 366 |
| tt | 3.2 | 1 | 0.5400 | 4.26 | 2.13 | 0.93 | 0.51 | 243 |
| ss_cold | 2.4 | 0 | 0.5293 | 5.79 | 3.08 | 1.04 | 2.75 | 317 |
| ss_cold | 3.2 | 0 | 0.5683 | 5.15 | 4.06 | 1.16 | 0.58 | 254 |
| ff_hot | 2.4 | 3 | 0.4268 | 5.22 | 3.37 | 0.96 | 0.87 | 292 |
| ff_hot | 3.2 | 3 | 0.4963 | 3.30 | 1.97 | 0.84 | 0.76 | 268 |

The ss_cold 3.2 GHz point was run alone with `--at fin_ghz=3.2`, after the lock search had learned to retry a failed operating point. Before that its line run at VCTRL 0.5377 V failed with "timestep too small" and the point gave no figure.

Two errors add up. The larger is an offset between the two muxes on the transistor taps: the pure-tap codes on the odd mux (16, 48, 80, 112) sit 2 to 5 ps later than codes 0 and 32 on the even mux, because the single-ended edges of a tap pair are skewed with a sign that alternates from tap to tap (failure note "Interpolator delay alternates between even and odd taps"). Code 0 is one of the early codes, which is why the endpoint INL is about 1.5 to 2.7 ps above the best-fit INL. The second is the bow inside each sector that the review of the first loop found with ideal taps. It is small at tt, where the steps of a sector run from 3.1 to 3.8 ps, and largest at ff_hot and 2.4 GHz, where they fall from 4.2 ps at the start of a sector to 2.9 ps near its end.

## Attempts

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | Summing capacitors Cp and Cn raised from 40 fF to 60 fF (times cspread), the value that a band-switched load would add in bands 2 and 3 | ff_hot 2.4 GHz (band 3, VCTRL 0.4255 V): inl_ps 4.47 against 5.22, best-fit INL 2.82 against 3.37 ps. The steps of sector 4 run from 3.0 to 3.8 ps in place of 2.8 to 4.0 ps, and the pure-tap codes of the odd mux still sit 2.3 to 3.6 ps late | interp bench outside signoff with the changed cell and the header and cells of the corner in SIGNOFF_HEADER and SIGNOFF_NETLIST, `SIGNOFF_CORNER=ff_hot SIGNOFF_FIN_GHZ=2.4 python3 benches/interp.py`, schematic |

The larger capacitors were not kept in pt_interp. At ss_cold (3.6 kΩ and 72 fF) the summing time constant would reach about 260 ps, well past the 156 ps half period at 3.2 GHz, so the load must be switched with the band (for example on B1, bands 2 and 3), which adds ports to pt_interp and to every instance of it. Attempt 1 also shows that the bow alone cannot close the row: with it reduced, the mux offset described in that failure note still leaves 4.47 ps. The next attempts are, in order: a cross-coupled pair on the tap lines in pt_tapbuf to remove the alternating skew, then the band-switched summing load, each judged at all six points.
