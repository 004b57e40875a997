# Loop model

The model in model/ steps the loop once a reference period T = 1/fin. Its state is the control voltage VCTRL on C_loop, the line supply VREG, the line delay D from P0 to P8, the PFD pairing and the sampler levels. The logic sees it eight periods at a time, one CLKDIV cycle, through `Loop.cycle`, which returns the flags that the samplers give at the end of the cycle. Every parameter comes from a block deck run at the corner by `model.fit.fit_corner`, so the model moves with the corner and with any change to a cell.

You build a model from a parameter set and a start point:

```
from model.loop import Loop
loop = Loop(params, fin_hz=2.8e9, vctrl=params.preset_vctrl_v, band=0, icp=2)
flags = loop.cycle(band=0, icp=2, preset=False, pden=True, code=0)
```

The state (`vctrl`, `vreg`, `delay`, `error`, `time_s`) can be read after any period, and `history` keeps one record a period with the values at its start. You change the input rate by setting `fin_hz` and stop the input by setting `clock_on` to False.

## Equations of one period

The PFD pairs each FB edge with a REF edge and turns the pair into the error

e = D - nT - Δφ,

where n is fixed when the PFD arms and Δφ is any input phase step since the last period (a late input edge is a positive step). After PDEN rises, the PFD arms on the first FB edge and takes the next REF edge, so n is the integer part of D/T plus one. A start with D < T therefore locks at T, and a start with T < D < 2T locks at 2T. A PFD armed on a REF edge first (`armed="ref"`) takes n as the integer part of D/T, so from D < T it shortens the line to its minimum. Once armed, a cycle slips only when |e| exceeds T less the blind time, and n then moves by one. PDEN low or PRESET high disarms the PFD.

A positive e means that REF leads FB, and INC raises VCTRL and shortens the line. The net charge of the period is

Q = I_up(VCTRL) (max(e - t_off, 0) + t_ov) - I_dn(VCTRL) (max(t_off - e, 0) + t_ov) + I_leak T,

with I_up and I_dn from the pump curve of the ICP code, t_off the zero-charge offset and t_ov the overlap. The pump gives no charge while PDEN is low, and only the leakage flows. Until t_start from power-up the replica loop of the pump has not settled and the source is still off, so I_up is taken as zero and the pump can only sink. Then

VCTRL ← clip(VCTRL + Q / C_loop, 0, VDD),

and PRESET high pulls VCTRL towards the preset voltage V_pre through the divider of pt_cp:

VCTRL ← V_pre + (VCTRL - V_pre) exp(-T / τ),

with τ = `preset_rise_s` below V_pre and `preset_fall_s` above it. A remainder below 1 pV is dropped, so that every start reaches exactly V_pre. At tt τ is about 1.7 ns, so the 64-cycle preset after a reset (about 170 ns) leaves nothing of the start VCTRL, while a 4-cycle preset at a band step (about 11 ns at 2.4 GHz) leaves about 0.2 % of the distance. VREG follows the band curve VREG(VCTRL) through the regulator pole f_p, sampled at T:

VREG ← VREG + (1 - exp(-2π f_p T)) (VREG(VCTRL) - VREG).

VREG(VCTRL) is the band curve moved along VCTRL by the follower shift

ΔV = follower_shift_v + follower_shift_slope_v ln(fin / follower_clock_hz),

because the line deck steps VCTRL down every 0.7 ns and the follower can only pull VREG down through the line current, so the deck reads VREG above its settled value. The follower's V_GS also grows with the line current, which is proportional to fin. The settle deck measures both (see Parameters). A parameter set fitted for one input clock holds the shift measured at that clock with no slope, and the model refuses to run it at any other clock. A parameter set without interp_delay_s runs the loop as any other, and fails with MissingParameter when the monitor level is read, as Loop.cycle does every cycle. With the shift, the lock VCTRL of the six loop points fell within 2 to 5 mV of the transistor runs, where it had been 12 to 31 mV low. The shift moves the curve without changing its slope, so S and the bandwidth at the lock VREG stay as they were.

D is the band curve's delay at VREG, interpolated in log D by a monotone cubic (PCHIP) so that S = d ln D / dVCTRL has no steps between the curve points. S sets the loop gain, and a linear interpolation between points 66 mV apart changed the bandwidth by 2x across a point. Past the top of a curve VREG is extended along its last segment and log D along its end slope, because the preset can lie above the last swept point. A band whose line runs at its top point alone keeps that delay above the point. That is the longest delay it can have there, and such a band is never accepted by the search. A band whose line stopped at every step of the line deck never runs in the model, and the search passes over it.

## Arming

In pt_pfd the arming flop and the FB flop both take PDEN as data and FB as clock, and the REF flop takes the arming flop's output as data. pt_ctrl raises PDEN from a flop clocked by CLKDIV, so PDEN reaches the PFD a fixed delay after a REF edge. That delay depends on the divider, the logic and the wiring, none of which the model knows, and the model takes it as `pden_delay_s` (φ). In the period in which PDEN rises, the FB edge of that period comes D mod T after its REF edge. The PFD arms on it when it comes later than φ, and otherwise on the FB edge of the next period, so the first pump pulse and everything after it move by one period. This happens again at every band step and restart, each time with the D of that moment, so a start phase can change when the loop pumps without changing how it locks.

The arming pair never slips. The first FB edge sets DEC and waits for the next REF edge, even when it comes within the blind time after a REF edge, because no reset pulse is running then. With FB just after REF this gives DEC for nearly a whole period, which is why the phase detector deck starts its first FB pulse 60 ps early. The REF flop takes a REF edge that follows the arming FB edge by as little as about 1 ps (an arming trial on pt_pfd in the cloop deck of commit 2bf71c0, run at each corner through `model.fit.run_deck` with the files of `model.fit.corner_files`, took every REF edge from 1.4 ps after FB on, and missed the one 0.43 ps after FB at ss_cold and 0.48 ps at ff_hot), so the model takes every REF edge after the arming FB edge.

`model.figures.model_bandwidth` starts its run with the PFD already armed at the lock point (`Loop.start_armed`), because a loop that has held lock has no arming pair.

## Dead tail

The line stops passing edges from the last taps back once a stage needs more than its share of the period. When the line stopped within the sweep of a band, the share is taken from the last running point of the band curve at the tuning clock. At the input period T the line has then stopped when D/8 exceeds that share times T, or when VREG is below the last running point. When the line still ran at the lowest point of the sweep (as at ff_hot), log D is extended below that point along its end slope, and the share is the larger of the share at that point and 1/6, where the tuning runs saw the built line stop. D is NaN while the line has stopped.

In that state FB is missing while P0 still runs. An armed PFD sees REF edges alone and holds INC for the whole period, so Q = I_up T + I_leak T until the line runs again. It then pairs the held REF edge with the next FB edge, which gives n as the integer part of D/T and locks at T. A PFD that waits for its first FB edge stays idle while the line has stopped, and only the leakage moves VCTRL. ALIVE stops, because it divides FB, and the harmonic samplers read the levels that the stopped taps held in the last running period.

## Flags

The flags are read at the end of each CLKDIV cycle:

| Flag | Model |
|---|---|
| HL0, HL1, HL2 | Tap k (2, 4, 6) shows the level that P0 had at t_r - kD/8, P0 being high for the first half period after its rising edge |
| RAILHI | VCTRL > VREFHI |
| RAILSR | VCTRL < VREFSR |
| RAILLO | VREG < VREFLO |
| ALIVE | Toggles every 32 periods of FB, so only while the line runs |
| MON | Level of CK at the CKOUT edge, which comes t_ck + t_int + (code/128) D after the CK rising edge, CK being high for its first half period |

For t_r between 15 ps and T/4 - 15 ps the harmonic samplers read 001 at D = T, 010 at 2T, 100 at 3T and 111 at 4T, and 001 holds for D from 2T/3 + 4t_r/3 to T + 2t_r. The monitor uses D rather than T, so its reading also follows an unlocked line. A dead line holds MON at its last reading.

During an input outage (`clock_on` False) the pump is idle, VCTRL moves by the leakage alone, ALIVE stops and the flags keep their last values, because every sampler is clocked from CK. A rate change keeps n, so the loop slips a cycle only if the new error reaches past the blind time.

## Parameters

| Field | Meaning | Source |
|---|---|---|
| `bands` | VREG and D against VCTRL in each band, NaN where the line stops | line deck, pt_reg and the loaded line clocked at `tuning_clock_hz` |
| `pump` | I_up and I_dn against VCTRL at each ICP code, in 10 mV steps, because the tracking reference changes the current by two times or more over 30 mV near the bottom of a window | pump deck, INC or DEC held |
| `c_loop_f` | C_loop seen by the pump | cloop deck, VCTRL slope under the pump current of ICP code 2 |
| `leak_a` | Net current into VCTRL, pump idle, PRESET low | pump deck |
| `preset_vctrl_v` | VCTRL held by PRESET | cloop deck, operating point with PRESET high and the pump idle |
| `preset_rise_s`, `preset_fall_s` | Time constant of PRESET pulling VCTRL up to `preset_vctrl_v` and down to it | cloop deck, time to 1 - 1/e of the way from 0 V and from VDD |
| `pfd_offset_s`, `overlap_s`, `blind_s` | Zero-charge offset, INC and DEC overlap, blind time; the offset is the deck's VCTRL drift a period over the slope that the ICP code 2 current at the deck's own VCTRL gives C_loop | PFD and pump deck with real clock edges |
| `reg_pole_hz` | Regulator pole with its line load | regulator AC deck |
| `t_r_s` | P0 edge to the harmonic samplers' decision | restorer and sampler decks |
| `vref_lo_v`, `vref_sr_v`, `vref_hi_v` | RAILLO, RAILSR and RAILHI thresholds | ladder deck |
| `t_start_s` | Bias and pump replica settled after the supply ramp | start-up deck |
| `ck_to_p0_s`, `interp_delay_s` | CK edge to P0, tap edge to CKOUT at code 0 | line deck, interpolator deck; the loop bench reads no monitor level, so its fit leaves the interpolator deck out and its parameter set has no interp_delay_s |
| `follower_shift_v`, `follower_shift_slope_v`, `follower_clock_hz` | VCTRL by which the settled VREG lies beyond the band curve at follower_clock_hz (the tuning clock), and its change per unit of ln(fin) | settle deck at the lock points of the tuning clock and of 3.2 GHz; the loop bench runs it at its own input clock alone, so its parameter set has the shift there and no slope |

The settle deck (benches/blocks/settle.sp) holds VCTRL at the lock point that the search rule gives on the line deck's curves, once at the tuning clock and once at 3.2 GHz. VREG starts 20 mV below the curve's value, so that the follower pulls it up within a few periods, and the deck prints VREG over the last two periods with its change from the two before. The fit refuses a deck whose VREG still moved by more than 1 mV. At tt, band 2 held at the VCTRL of the transistor loop's lock gave VREG within 0.7 mV of that run at 2.4 GHz and 3.2 GHz, and so did ff_hot in band 3 at 2.4 GHz.

The cloop deck (benches/blocks/cloop.sp) starts PRESET with VCTRL at 0 V, as at power-up, and again at VDD, with the pump idle. It prints the times at which VCTRL has gone 1 - 1/e and 1 - 1/e² of the way to the preset level. The fit takes the first time as τ and refuses a deck whose second time is not 1.7 to 2.3 times the first, since a first-order settling gives exactly 2.

The `notes` of a parameter set list the deck and run that gave each figure.

## Band search

`model.search.accepted_band(params, fin_hz)` applies the search rule of the control table to the band curves. It finds the settled VCTRL at which D = T in each band, starting from band 0. A band whose preset delay is already longer than T, or whose line stops short of T, is rejected. Bands 0 to 2 are also rejected when the lock VCTRL is below VREFSR (the RAILSR reading). Band 3 fails calibration when its lock VREG is below VREFLO, or when it cannot reach T. The function returns the band with its lock VCTRL and VREG, or raises `CalibrationError` with the reason for every band.

`model.search.delta_sr_budget(params)` gives the search margin Δ_SR below VDD by the band rule. It adds the step from VDD down to the VCTRL at which each band has the delay that the next band has at the preset, 20 mV for three sigma of comparator offset, and the VCTRL ripple of a locked period from the largest pump current times the offset and overlap, over C_loop. `model.search.delta_sr_range(params, frequencies)` checks the input range directly. It gives the least Δ_SR at which no band that the search can reach starts longer than the period, counting a band as possibly rejected when its lock VCTRL lies within the offset and ripple above VREFSR, and the greatest Δ_SR that keeps VREFSR that margin above the bottom of the window of bands 0 to 2. The model bench prints both beside the margin in use, VDD - VREFSR. The figures and the band table are in doc/control.md.

## Bandwidth

The bandwidth is measured on the model the same way the loop bench measures it on the transistors. The model is started at its lock point in the band that the search accepts, with the ICP code of that band from the control table, and runs 400 periods. The input phase then steps late by T/16. The response is D - T of each period after the step period, less the mean of the 20 periods before it. From the peak of the response on, `parade_tap.measure.decay_bandwidth` fits the decay ratio r per period and gives f_bw = -fin ln(r) / 2π. To first order f_bw = I_cp S / (2π C_loop), with S = d ln D / dVCTRL at the lock point. The model bench takes 9 input frequencies from 2.4 to 3.2 GHz and prints the least and greatest bandwidth as `bw_min_mhz` and `bw_max_mhz`. If any frequency has no accepted band, neither figure is printed.

## Agreement with the transistors

`model.figures.agreement_pct(measured, modelled, step_period)` compares the transistor loop run with the model on the same stimulus: the same preset VCTRL, PDEN rising at the same period, and the same T/16 input step at the same period. `model.figures.step_response` gives the model's D - T for that stimulus, starting with bias and pump settled as the transistor run does. Each response is D - T per period from the period after the step, less its own mean over the 20 periods before the step. The figure is

agreement = 100 × max |response_transistor - response_model| / max |response_transistor|,

in %, and the specification limits it to 20 %.

Note that the model has no memory of edge timing inside the line. The delay of an edge depends only on VREG, and a pump charge sets the delay of the next period. The transistor line at low VREG also depends on when the previous edge passed, and its response to the step starts later (see the failure note on the model step response leading the transistor loop). Until the line deck measures that dependence, the agreement figure carries the difference.

## Model bench

`benches/model.py` is the command bench `model`, run once a corner. It fits the parameter set with `fit_corner`, writes it as params.json in the run folder, and prints the bandwidth figures, the band, VCTRL and VREG of every frequency, and the Δ_SR budget. It then runs pt_ctrl under cocotb around the model from every start case. Each case starts from reset with T_PRE and the band search, at one of 9 input frequencies from 2.4 to 3.2 GHz, and PDEN reaches the PFD φ after a REF edge.

| Cases | Start VCTRL | φ | Count |
|---|---|---|---|
| Search from band 0 at each frequency | 0 | 0, T/4, T/2, 3T/4 | 36 |
| Search from band 0 at each frequency | VDD/2, VDD | 0 | 18 |
| BAND_OVR set to each band at each frequency | 0 | 0 to 3T/4 in turn | 36 |
| START_BAND set to bands 1 to 3 at each frequency | 0 | 0 to 3T/4 in turn | 27 |
| Rate changes 3 µs after reset (2.4 to 3.2, 3.2 to 2.4, 2.8 to 3.2, 2.8 to 2.4, 2.6 to 3.0, 3.0 to 2.6 GHz) | 0 | 0 to 3T/4 in turn | 6 |

The registers are written in the third and fourth cycles after reset, during the power-up preset. BAND_OVR keeps the line in its band while the sequencer searches in its own, so a forced band locks, or ends in CAL_FAIL when the line cannot lock at T in that band.

### Counting the cases

Two cases can differ in their settings and still run the same way in the model. The start VCTRL is gone after the power-up preset, a φ on the same side of every FB edge at which PDEN rises arms in the same period, and a forced band that the sequencer accepts at once runs as the same band given in START_BAND. `start_cases` therefore counts distinct trajectories, not settings.

The trajectory of a case is one row a CLKDIV cycle: the input frequency, BAND, ICP, PRESET, PDEN, LOCK and CAL_FAIL as pt_ctrl drives them, and VCTRL, VREG and D at the end of the cycle. `model.figures.case_signature` rounds the voltages to 1 µV and D to 1 fs, drops the rows before PDEN first rises, and takes the SHA-256 digest of what is left. Cases with the same digest count once. A case without a trajectory, or a result without a 64-digit digest, stops the bench with an error. The bench prints how many cases ran and how many were distinct, and lists every group of cases that ran the same way.

### Figures

| Figure | Meaning |
|---|---|
| `start_cases` | Distinct trajectories over all cases |
| `lock_time_us` | Worst time from reset release to LOCK over every case that locked |
| `harmonic_locks` | Cases in which LOCK was high with D at 1.5 T or more in any cycle |

Every search start, from band 0 or from START_BAND, and every rate change must end locked, and every forced band must end locked or in CAL_FAIL. When a case does not, `lock_time_us` is not printed and the bench names the case, so the row fails. The time from a rate change until LOCK is high again is printed as a note, and so is the spread of lock times between the search starts of one frequency.

## Results

The table gives the model bench at each corner on commit 5088c83, run from a clean export of that commit with `signoff sim signoff/parade_tap.toml model --corner CORNER -j 1 --out /tmp/pt/start/RUN` (runs tt3, ss3 and ff3). Every figure comes from the model fitted from the schematic block decks in the same run. Each run took 123 cases.

| Corner | Bands accepted | bw_min_mhz | bw_max_mhz | lock_time_us | harmonic_locks | start_cases | CPU |
|---|---|---|---|---|---|---|---|
| tt | 2 (2.4 to 2.8 GHz), 1 (2.9 to 3.2 GHz) | 84.3 | 103.5 | 0.7433 | 0 | 81 | 187 s |
| ss_cold | 0 | 63.81 | 99.87 | 0.5167 | 7 | 72 | 106 s |
| ff_hot | 3 | 77.09 | 105.4 | 0.7433 | 0 | 97 | 107 s |

The preset time constants were 1.67 ns up and 1.57 ns down at tt, 2.40 and 2.23 ns at ss_cold, and 1.09 and 1.04 ns at ff_hot. At every corner the three start VCTRL values ran the same way, and the four PDEN phases gave one to four trajectories at each frequency (one or two at ss_cold, where PDEN rises once, three at tt and three or four at ff_hot, where it rises up to four times), all with the same lock time. A forced band that the sequencer accepts at once ran as the same band given in START_BAND. The longest lock at tt is a forced band 0 at 2.4 GHz, which the sequencer takes through all four bands, and at ff_hot the search's own start at 2.4 GHz.

At ss_cold seven cases asserted LOCK with the line stopped: bands 1 and 3 forced at 3.1 GHz, bands 1 to 3 forced at 3.2 GHz, and START_BAND 1 and 3 at 3.2 GHz. In these bands the line stops at the preset VCTRL, the samplers keep the 001 that they read while BAND was still 0, and the PFD never arms without an FB edge. The cause and the fix that pt_ctrl needs are in the failure note on the model's lock on a stopped line.

The fit's decks took 110 s of CPU at tt and about 93 s at the other corners, of which the line deck took 45 to 50 s, and the 123 start cases about 15 s. The tt run shared the machine with other simulations.

The model's bandwidth is not the transistor loop's. On the same netlist the loop bench measured 119.6 MHz at tt and 2.4 GHz against 105.5 MHz in the model, and 84.3 MHz at tt and 3.2 GHz against 100.7 MHz (doc/attempts/loop_bandwidth_high.md). The transistor settling decays fast at first and then slowly, which a first-order model cannot follow.
