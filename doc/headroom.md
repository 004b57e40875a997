# Headroom at ss_cold

The line runs from VREG, which the nmos_slvt follower in pt_reg sets one V_GS below VCTRL. The highest control voltage is VH = VDD - 60 mV, so at ss_cold (0.665 V, -40 °C) VREG can rise no higher than 0.605 V less the follower's V_GS. Band 0 must reach 35 ps a stage there, which leaves 10 % on the 39 ps that 3.2 GHz asks for.

## Answer

Yes. With the follower at 96 fins and the line drawing about 2 µA a fin, band 0 runs at about 27 ps a stage at VH, 8 ps inside the budget. Even at 3 µA a fin, the most the follower is allowed, the stage stays near 31 ps.

| Follower current | V_GS at ss_cold | VREG at VH | Band 0 stage delay |
|---|---|---|---|
| 1 µA a fin | 0.229 V | 0.376 V | 22.5 ps |
| 2 µA a fin | 0.255 V | 0.350 V | 27 ps |
| 3 µA a fin | 0.274 V | 0.331 V | 31 ps |

V_GS comes from the kit tables (follower V_GS, VREG 0.30 V, ss_cold). The stage delays come from the schematic: a chain of pt_stage cells in band 0 on a fixed VREG at ss_cold, driven at full swing at 833 MHz, measured between the third and last stage at the differential crossings. Each tap carried an inverter pair of 3 fins with 1.5 fF, and the gates of two 2-fin devices in place of the restorer and sampler inputs, which were not drawn yet. The sweep gave 39.4 ps at 0.31 V, 29.2 ps at 0.34 V and 23.1 ps at 0.37 V, and the table interpolates between those points.

## What sets the margin

The stage carries a fixed 1.3 fF on each output besides the band loads, so that band 3 still reaches 57 ps a stage at ff_hot with VREG at VREG_LO (0.25 V). That fixed load is the first thing to trim if band 0 runs short of headroom once the real tap loads are in place. The next remedies are weaker keepers (now a third of the main inverter) and a wider follower.

The tuning bench confirms it on the whole regulator and line with every tap load in place: in `signoff run signoff/parade_tap.toml` at ss_cold it gave 27.7 ps a stage for band 0 at VH (`tuning.stage_band0_vh_ps`) with a follower V_GS of 0.235 V (`tuning.vgs_follower_v`), schematic.

You can check the answer on the whole regulator and line with the tuning bench, which prints `stage_band0_vh_ps` and `vgs_follower_v`:

```
signoff sim signoff/parade_tap.toml tuning --corner ss_cold
```
