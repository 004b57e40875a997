# Control range widened by the live follower

## What failed

When the tuning bench stopped holding VREG with a source, band_overlap fell from 21.41 to 17.89 % at tt and from 49.45 to 34.92 % at ss_cold (`signoff sim signoff/parade_tap.toml tuning --corner tt,ss_cold,ff_hot -j 2 --out /tmp/pt/tuning/final1` on commit 969c16c, schematic). Both still meet the 10 % of the specification. ff_hot did not move and still misses it (failure note "Bands 0 and 1 barely overlap at ff_hot within the search windows").

## Cause

The window end VL used to be the VCTRL at which the follower fit of the 2.4 GHz steps reaches VREG_LO. Band 3 only locks there on a much slower clock, at which the follower carries less current and needs less V_GS. Read on band 3's own slow steps, VL is 35.6 mV lower at tt and 46.2 mV lower at ss_cold, so the control range VH - VL is wider and the same shared span of bands 0 and 1 is a smaller share of it. The earlier figure was optimistic.

## Fix

None in the bench, whose figure now rests on the follower. More overlap must come from the design (band load steps or the search threshold), which is the same work as for ff_hot.
