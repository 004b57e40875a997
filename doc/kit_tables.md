# Kit tables

Every device in parade-tap is sized from tables swept from the ASAP7 models. The sweeps are schematic-level ngspice runs of the kit's BSIM-CMG devices at the three corners of the project, and the results are CSV files in doc/kit_tables/. Each file starts with a comment line that marks it as generated, so you should change the script and regenerate instead of editing a table. Every table has a corner column.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt | TT | 0.70 V | 25 °C |
| ss_cold | SS | 0.665 V | −40 °C |
| ff_hot | FF | 0.735 V | 125 °C |

## Regenerating the tables

Run `make tables`, which calls `python3 tools/kit_tables.py`. The script runs one ngspice process at a time in /tmp/work_tables/, prints each sweep as it finishes, and takes about 8.5 minutes on one core. It exits non-zero if a simulation fails or its log shows an aborted analysis, and it checks its delay measurement on signals with a known answer before it sweeps. To rerun part of the work, name the tables and corners. The rows of the other corners are kept from the existing file.

```
python3 tools/kit_tables.py --tables stage --corners ss_cold
```

## Device table

gm_id.csv holds one device of each flavour (nfin=1, l=20n) and the long device of the project (two such fins in series with their gates tied). It covers VGS from 0 to VDD in 10 mV steps at VDS = VDD/2 and at VDS = 0.1 V. For PMOS every voltage and current is a magnitude. gm is the derivative of the drain current over a 5 mV sweep, and gds is taken from the drain current at VDS ± 5 mV. At one follower point both agree with the model's own operating-point gm and gds to four digits.

| Column | Meaning |
|---|---|
| device | model name (nmos_slvt, pmos_lvt and so on) |
| fins_in_series | 1 for a single fin, 2 for the long device |
| vds_v, vgs_v | drain and gate voltage magnitudes (V) |
| id_per_fin_ua | drain current (µA) |
| gm_over_id_per_v | gm/ID (1/V) |
| gm_over_gds | intrinsic gain |

The body terminal has no effect in these model cards. Moving it by ±0.3 V changes the drain current by less than 1 ppm, so the tables hold for any body connection.

## Follower table

follower.csv holds the pass device of pt_reg, an nmos_slvt with its drain at VDD, its source held at VREG and its gate at VCTRL. For every VREG from 0.20 to 0.50 V in 10 mV steps it gives V_GS, VCTRL, gm, gds and gm r_ds at currents from 0.5 to 10 µA a fin. Every column is per fin, so a follower of n fins at n times the current has the same V_GS and gm r_ds. r_ds is seen from the drain, and 1/(gm r_ds) is the VREG/VDD ripple transfer of the follower before its sink and the VREG decoupling are counted.

| Column | Meaning |
|---|---|
| vreg_v | source voltage (V) |
| current_per_fin_ua | drain current a fin (µA) |
| vgs_v, vctrl_v | gate-source voltage and gate voltage (V) |
| gm_per_fin_us, gds_per_fin_us | transconductance and drain conductance a fin (µS) |
| gm_rds | gm/gds |

A blank row means that the current is out of reach at that VREG within a V_GS of 0.6 V.

## Stage delay table

stage_delay.csv holds one pseudo-differential line stage on VREG. Two slvt inverters of nfin fins (NMOS and PMOS equal) drive OUTP from INN and OUTN from INP, and two cross-coupled slvt keeper inverters of keeper_nfin fins hold the pair (nfin/3 rounded, at least one). The stage under test sits in a chain of identical stages: a lead-in stage and a driver ahead of it, and one load stage after it. A 40 ps pulse through 1 kΩ feeds the lead-in. Every stage node carries 0.15 fF of wire plus the added load, on each output. The stage under test has its own VREG source, and the supply current is the mean current of that source over one period.

The chain toggles at 2.8 GHz for 2.5 periods with trap integration and a step of at most 1 ps. The delay is the mean of the rising and the falling delay from the zero crossing of INP − INN to the zero crossing of OUTP − OUTN, measured after the first 1.25 periods. A blank delay means that the output pair did not swing at least 80 % of 2 VREG, so the stage cannot carry a 2.8 GHz clock at that point. S is d ln D / dVREG by central differences, and it is negative because the delay falls as VREG rises.

| Column | Meaning |
|---|---|
| nfin, keeper_nfin | fins of each inverter and each keeper device |
| added_load_ff | load added on each output (fF), on top of the wire |
| vreg_v | stage supply (V) |
| delay_ps | stage delay (ps) |
| supply_current_ua | mean VREG current of one stage at 2.8 GHz (µA) |
| s_dlnd_dvreg_per_v | S (1/V) |

The lead-in ahead of the driver matters. Without it, a driver fed straight from the 40 ps pulse made the stage 3 to 6 % slower (ss_cold, nfin=4, 1 fF). A step of 0.25 ps instead of 1 ps changes the delay by less than 0.02 ps at ff_hot, nfin=2, no added load.

## Key readings

Every reading below comes from the schematic-level sweep of tools/kit_tables.py (transistor netlist) at the corner of its column. The follower readings are at 3 µA a fin. The VREG ceiling is the VREG at which VCTRL reaches VDD − 60 mV.

| Reading | tt | ss_cold | ff_hot |
|---|---|---|---|
| Follower V_GS at VREG 0.30 V | 0.241 V | 0.274 V | 0.194 V |
| Follower gm r_ds at VREG 0.30 V | 47.6 | 50.4 | 42.8 |
| VREG ceiling | 0.397 V | 0.330 V | 0.476 V |
| Follower gm r_ds at the ceiling | 40.5 | 47.9 | 29.7 |
| Stage delay at VREG 0.30 V, nfin=4, 1 fF | 24.3 ps | 37.4 ps | 15.8 ps |
| Stage delay at the ceiling, nfin=4, 1 fF | 13.1 ps | 26.9 ps | 8.3 ps |
| Stage delay at VREG 0.30 V, nfin=8, 1 fF | 17.4 ps | 26.1 ps | 11.8 ps |
| Supply current at VREG 0.30 V, nfin=4, 1 fF | 3.23 µA | 3.05 µA | 3.98 µA |
| S at VREG 0.30 V, nfin=4, 1 fF | −8.8 /V | −12.5 /V | −5.6 /V |

The plots gm_id.png (tt), follower_vgs.png and stage_delay.png (1 fF added load) show the same tables. The grey band in stage_delay.png is the stage delay range of the specification, 39 to 52 ps.
