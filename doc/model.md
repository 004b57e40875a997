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

where n is fixed when the PFD arms and Δφ is any input phase step since the last period (a late input edge is a positive step). After PDEN rises, the PFD arms on the first FB edge and takes the next REF edge, so n is the integer part of D/T plus one. A start with D < T therefore locks at T, and a start with T < D < 2T locks at 2T. A PFD armed on a REF edge first (`armed="ref"`) takes n as the integer part of D/T, so from D < T it shortens the line to its minimum. A cycle slips only when |e| exceeds T less the blind time, and n then moves by one. PDEN low or PRESET high disarms the PFD.

A positive e means that REF leads FB, and INC raises VCTRL and shortens the line. The net charge of the period is

Q = I_up(VCTRL) (max(e - t_off, 0) + t_ov) - I_dn(VCTRL) (max(t_off - e, 0) + t_ov) + I_leak T,

with I_up and I_dn from the pump curve of the ICP code, t_off the zero-charge offset and t_ov the overlap. The pump gives no charge while PDEN is low, and only the leakage flows. Until t_start from power-up the replica loop of the pump has not settled and the source is still off, so I_up is taken as zero and the pump can only sink. Then

VCTRL ← clip(VCTRL + Q / C_loop, 0, VDD),

and PRESET high sets VCTRL to the preset voltage within the period. VREG follows the band curve VREG(VCTRL) through the regulator pole f_p, sampled at T:

VREG ← VREG + (1 - exp(-2π f_p T)) (VREG(VCTRL) - VREG).

VREG(VCTRL) is the band curve moved along VCTRL by the follower shift

ΔV = follower_shift_v + follower_shift_slope_v ln(fin / tuning_clock_hz),

because the line deck steps VCTRL down every 0.7 ns and the follower can only pull VREG down through the line current, so the deck reads VREG above its settled value. The follower's V_GS also grows with the line current, which is proportional to fin. The settle deck measures both (see Parameters). With the shift, the lock VCTRL of the six loop points fell within 2 to 5 mV of the transistor runs, where it had been 12 to 31 mV low. The shift moves the curve without changing its slope, so S and the bandwidth at the lock VREG stay as they were.

D is the band curve's delay at VREG, interpolated in log D by a monotone cubic (PCHIP) so that S = d ln D / dVCTRL has no steps between the curve points. S sets the loop gain, and a linear interpolation between points 66 mV apart changed the bandwidth by 2x across a point. Past the top of a curve VREG is extended along its last segment and log D along its end slope, because the preset can lie above the last swept point. A band whose line runs at its top point alone keeps that delay above the point. That is the longest delay it can have there, and such a band is never accepted by the search. A band whose line stopped at every step of the line deck never runs in the model, and the search passes over it.

## Dead tail

The line stops passing edges from the last taps back once a stage needs more than its share of the period. When the line stopped within the sweep of a band, the share is taken from the last running point of the band curve at the tuning clock. At the input period T the line has then stopped when D/8 exceeds that share times T, or when VREG is below the last running point. When the line still ran at the lowest point of the sweep (as at ff_hot), log D is extended below that point along its end slope, and the share is the larger of the share at that point and 1/6, where the tuning runs saw the built line stop. D is NaN while the line has stopped.

In that state FB is missing while P0 still runs. An armed PFD sees REF edges alone and holds INC for the whole period, so Q = I_up T + I_leak T until the line runs again. It then pairs the held REF edge with the next FB edge, which gives n as the integer part of D/T and locks at T. A PFD that waits for its first FB edge stays idle while the line has stopped, and only the leakage moves VCTRL. ALIVE keeps toggling, and the harmonic samplers read the levels that the stopped taps held in the last running period.

## Flags

The flags are read at the end of each CLKDIV cycle:

| Flag | Model |
|---|---|
| HL0, HL1, HL2 | Tap k (2, 4, 6) shows the level that P0 had at t_r - kD/8, P0 being high for the first half period after its rising edge |
| RAILHI | VCTRL > VREFHI |
| RAILSR | VCTRL < VREFSR |
| RAILLO | VREG < VREFLO |
| ALIVE | Toggles every 32 periods while P0 runs |
| MON | Level of CK at the CKOUT edge, which comes t_ck + t_int + (code/128) D after the CK rising edge, CK being high for its first half period |

For t_r between 15 ps and T/4 - 15 ps the harmonic samplers read 001 at D = T, 010 at 2T, 100 at 3T and 111 at 4T, and 001 holds for D from 2T/3 + 4t_r/3 to T + 2t_r. The monitor uses D rather than T, so its reading also follows an unlocked line. A dead line holds MON at its last reading.

During an input outage (`clock_on` False) the pump is idle, VCTRL moves by the leakage alone, ALIVE stops and the flags keep their last values, because every sampler is clocked from CK. A rate change keeps n, so the loop slips a cycle only if the new error reaches past the blind time.

## Parameters

| Field | Meaning | Source |
|---|---|---|
| `bands` | VREG and D against VCTRL in each band, NaN where the line stops | line deck, pt_reg and the loaded line clocked at `tuning_clock_hz` |
| `pump` | I_up and I_dn against VCTRL at each ICP code | pump deck, INC or DEC held |
| `c_loop_f` | C_loop seen by the pump | pump deck, VCTRL slope under a known current |
| `leak_a` | Net current into VCTRL, pump idle, PRESET low | pump deck |
| `preset_vctrl_v` | VCTRL held by PRESET | pump deck |
| `pfd_offset_s`, `overlap_s`, `blind_s` | Zero-charge offset, INC and DEC overlap, blind time | PFD and pump deck with real clock edges |
| `reg_pole_hz` | Regulator pole with its line load | regulator AC deck |
| `t_r_s` | P0 edge to the harmonic samplers' decision | restorer and sampler decks |
| `vref_lo_v`, `vref_sr_v`, `vref_hi_v` | RAILLO, RAILSR and RAILHI thresholds | ladder deck |
| `t_start_s` | Bias and pump replica settled after the supply ramp | start-up deck |
| `ck_to_p0_s`, `interp_delay_s` | CK edge to P0, tap edge to CKOUT at code 0 | line deck, interpolator deck |
| `follower_shift_v`, `follower_shift_slope_v` | VCTRL by which the settled VREG lies beyond the band curve at the tuning clock, and its change per unit of ln(fin) | settle deck at the lock points of the tuning clock and of 3.2 GHz |

The settle deck (benches/blocks/settle.sp) holds VCTRL at the lock point that the search rule gives on the line deck's curves, once at the tuning clock and once at 3.2 GHz. VREG starts 20 mV below the curve's value, so that the follower pulls it up within a few periods, and the deck prints VREG over the last two periods with its change from the two before. The fit refuses a deck whose VREG still moved by more than 1 mV. At tt, band 2 held at the VCTRL of the transistor loop's lock gave VREG within 0.7 mV of that run at 2.4 GHz and 3.2 GHz, and so did ff_hot in band 3 at 2.4 GHz.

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

`benches/model.py` is the command bench `model`, run once a corner. It fits the parameter set with `fit_corner`, writes it as params.json in the run folder, and prints the bandwidth figures, the band, VCTRL and VREG of every frequency, and the Δ_SR budget. It then runs pt_ctrl under cocotb around the model from every start case:

| Cases | Count |
|---|---|
| 9 input frequencies, start VCTRL 0, VDD/2 and VDD, PFD armed on FB and on REF, start phases 0, T/4, T/2 and 3T/4 in turn | 54 |
| Forced band 3 starts, one a frequency, arming alternating | 9 |
| Rate changes 3 µs after reset (2.4 to 3.2, 3.2 to 2.4, 2.8 to 3.2, 2.8 to 2.4, 2.6 to 3.0, 3.0 to 2.6 GHz) | 6 |

Every case starts from reset with T_PRE and the band search. Note that in this model the start VCTRL and the start phase do not change a case, because PRESET sets VCTRL in the first period and the PFD arms on the first FB edge whatever the phase. The cases are kept so that a change to the model or to the logic that makes them matter is exercised. The bench prints `lock_time_us` (the worst time from reset release to LOCK), `harmonic_locks` (cases in which LOCK was asserted with D at 1.5 T or more) and `start_cases`. The time from a rate change until LOCK is high again is printed as a note.

pt_pfd holds its arming flag cleared while PDEN is low, so the built circuit always arms on FB. The REF-armed cases model the fault that this prevents, and they are run to show what the logic does with it. They count in `start_cases` and `harmonic_locks`, and each must end locked or in CAL_FAIL (a REF-armed start in band 0 shortens the line until RAILHI sets CAL_FAIL). Their lock time is left out of `lock_time_us`. When an FB-armed case never locks, or a REF-armed case ends neither locked nor in CAL_FAIL, `lock_time_us` is not printed and the bench names the case, so the row fails.

## Results

The table gives the model bench at each corner, run with `signoff sim signoff/parade_tap.toml model --corner CORNER --out /tmp/pt/corners/m3_CORNER -j 1` on the pump codes of 56 to 88 µA, ICP by band 2, 3, 3, 2 and Δ_SR of 0.267 VDD. Every figure comes from the model fitted from the schematic block decks in the same run.

| Corner | Bands accepted | bw_min_mhz | bw_max_mhz | lock_time_us | harmonic_locks | start_cases | CPU |
|---|---|---|---|---|---|---|---|
| tt | 2 (2.4 to 2.9 GHz), 1 (3.0 to 3.2 GHz) | 85.87 | 105.5 | 0.6233 | 0 | 69 | 221 s |
| ss_cold | 0 | 67.08 | 103.3 | 0.5167 | 0 | 69 | 141 s |
| ff_hot | 3 | 83.8 | 107.9 | 0.7433 | 0 | 69 | 149 s |

Every REF-armed start that is not forced into band 3 ends in CAL_FAIL, as expected, and no case locked on a harmonic. The line deck takes about half of the CPU (67 to 80 s) and the two settle decks 27 to 30 s. The tt run shared the machine with other simulations, which is why it took longer.

The model's bandwidth is not the transistor loop's. On the same netlist the loop bench measured 119.6 MHz at tt and 2.4 GHz against 105.5 MHz in the model, and 84.3 MHz at tt and 3.2 GHz against 100.7 MHz (doc/attempts/loop_bandwidth_high.md). The transistor settling decays fast at first and then slowly, which a first-order model cannot follow.
