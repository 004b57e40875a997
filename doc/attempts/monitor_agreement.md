# monitor_agreement

The specification asks that the crossing code found by the alignment monitor lie within 2 codes of the crossing read from the waveforms (monitor_agreement), with 1 code as a stretch goal (monitor_agreement_stretch), at every corner and at 2.4 and 3.2 GHz.

## How the monitor bench measures it

The monitor bench runs pt_interp on the tap lines of the transistor line at the lock point that the band search accepts, with the same line, tap loads, input buffer and bias as the interp bench. CK also carries pt_div8 and pt_ckdet, as in pt_dll, and pt_sampler_n samples CK and CKB on every CKOUT rising edge.

A probe run at code 0 gives the code at which CKOUT should meet CK. The probe leaves the sampler out, because it only places the sweep. The sweep then steps through the 16 codes that pt_ctrl sweeps, from 8 below that code to 7 above it. Each code is switched a quarter period after a CK edge, behind the CKOUT edges of the sweep, and is held for one settling period and two decisions.

The transient is noiseless, so once a code has settled the circuit repeats itself every period and every decision of that code is the same. The two decisions therefore stand for the 16 that pt_ctrl counts (monitor_samples in the control table), each scaled to 0 or 16 ones. The bench checks that the CKOUT edges of a code lie within a fifth of a code of each other and fails when they do not, and it names any code whose two decisions differ, whose count is then scaled from one of two.

The sweep crossing is the first code at which at least half of the decisions are ones, after a code at which fewer are. The waveform crossing is the code at which the mean CKOUT to CK offset rises through zero, interpolated between codes. `code_error` is the distance between the two.

## Operating point

The deck with pt_sampler_n found no operating point at ss_cold (failure note "Monitor bench stops at its operating point at ss_cold"). The bench now finds the operating point without the sampler, with the solver options of the lock search, and starts each run from those node voltages with `uic`, the sampler set to its precharge levels (OP, ON, DP and DN at VDD, Q low). Both ss_cold points give a figure this way.

## Results

Every figure is from the schematic, run with `signoff sim benches/outside_ci.toml monitor --corner CORNER --at fin_ghz=F --out DIR -j 1` on the transistor line, 16 codes, two decisions a code.

| Corner | f (GHz) | Band | VCTRL (V) | Sweep crossing | Waveform crossing | code_error | CKOUT - CK where the sampler turns to ones (ps) | CPU (s) | Lock search (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 2 | 0.5374 | 58 | 59.45 | 1.453 | -7.55 to -4.50 | 188 | 27 |
| tt | 3.2 | 1 | 0.5389 | 52 | 54.09 | 2.092 | -7.36 to -5.02 | 158 | 25 |
| ss_cold | 2.4 | 0 | 0.5286 | 52 | 53.94 | 1.941 | -9.07 to -6.09 | 172 | 13 |
| ss_cold | 3.2 | 0 | 0.5683 | 48 | 50.15 | 2.153 | -8.15 to -5.26 | 154 | 11 |
| ff_hot | 2.4 | 3 | 0.4253 | 62 | 63.80 | 1.803 | -8.48 to -5.65 | 175 | 24 |
| ff_hot | 3.2 | 3 | 0.4944 | 55 | 57.64 | 2.639 | -8.56 to -6.16 | 150 | 24 |

The runs were made with the bench of commit 89a5540. The tt points and ss_cold 2.4 GHz ran just before its settling check was narrowed to the codes at the crossings, and passed it over every code. The lock points came from the lock table, each confirmed by its runs. At ff_hot 3.2 GHz the codes at the crossings held within 0.21 ps over their two decisions and another code moved by 0.52 ps, and no code of any run gave two different decisions.

monitor_agreement is met at the three 2.4 GHz points and missed at the three 3.2 GHz points, and monitor_agreement_stretch is missed at every point. At every point the sampler turns to ones while CKOUT still leads CK by 4.5 to 9.1 ps, which is 1.4 to 2.8 codes at 2.4 GHz and 2.1 to 3.5 codes at 3.2 GHz. The sweep crossing is a whole code and the waveform crossing is interpolated, so code_error lies between that lead less one code and the lead itself. This is the sampler's own delay from its clock edge to its decision, so the fault is in the circuit and not in the bench (failure note "Monitor sampler decides several picoseconds after its clock edge"). The earlier bench put the tt 3.2 GHz point at 2.128 codes for the same reason.

## Earlier bench

The earlier bench drove pt_tapbuf from eight ideal stage outputs one T/8 apart through 200 Ω, at the VREG of the lock point, and held each code for 2 settling periods and 16 decisions. It was run with `signoff sim signoff/parade_tap.toml monitor --corner CORNER --at fin_ghz=F -j 1`.

| Corner | f (GHz) | Sweep | Sweep crossing | Waveform crossing | code_error | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 2.4 | 16 codes, 2 ps | 66 | 67.87 | 1.875 | 562 |
| tt | 2.4 | 9 codes, 3 ps | 66 | 67.90 | 1.897 | 310 |
| tt | 3.2 | 16 codes, 2 ps | 59 | 60.79 | 1.795 | |
| tt | 3.2 | 9 codes, 2 ps after an abort at 3 ps | 61 | 63.13 | 2.128 | 385 |
| ff_hot | 2.4 | 16 codes, 2 ps | | | no figure, the sweep run stopped at its 10 minute limit | |
| ff_hot | 2.4 | 9 codes, 3 ps | 69 | 70.99 | 1.988 | 324 |
| ff_hot | 3.2 | 16 codes, 2 ps | 65 | 66.81 | 1.81 | 487 |
| ff_hot | 3.2 | 9 codes, 3 ps | 65 | 66.84 | 1.835 | 275 |
| ss_cold | 2.4 and 3.2 | both | | | no figure, no operating point | |

## Run time

With the sampler in the deck, trap at 4 ps and at 3 ps and gear at 4 ps and at 3 ps all stopped with "timestep too small" a few nanoseconds into the sweep, as the sampler started to evaluate (interpolator INL attempts, section "Integration step"). The sweep clocks the sampler on a CK edge at most of its codes, so it runs with trap at 2 ps and is repeated with gear at 2 ps if it stops. The probe has no sampler and runs at 4 ps.

The time of the sweep is set by the number of CK periods simulated, which was 4 to start, 3 a code and 1 to close, 53 in all. The bench now holds its first code 2 periods and sweeps the lowest 9 codes, 30 periods, and runs the upper 7 in a second transient only when a crossing or the code above it is not among the first 9, because each crossing is the first code of its kind (bench CPU record, sections "Tuning and monitor" and "Monitor sweep of nine codes"). The two decisions in place of 16 and the single settling period in place of two make the 16 codes cost less than the 9 codes of the earlier bench. The lock search took 11 to 27 s with the lock table, and a point took 150 to 188 s of CPU in all, within the 220 s aimed at.

## Attempts

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | 9 codes in place of 16, 3 ps step in place of 2 ps, operating point retried with the shunt options | tt 2.4 GHz: 1.897 codes, ff_hot 2.4 GHz: 1.988 codes, tt 3.2 GHz: 2.128 codes, ff_hot 3.2 GHz: 1.835 codes, ss_cold: no figure | `signoff sim signoff/parade_tap.toml monitor --corner CORNER --at fin_ghz=F -j 1`, schematic |
| 2 | Transistor line in place of the ideal stage outputs, 16 codes with one settling period and two decisions, operating point without the sampler and `uic` | tt: 1.453 and 2.092 codes, ss_cold: 1.941 and 2.153 codes, ff_hot: 1.803 and 2.639 codes at 2.4 and 3.2 GHz; both ss_cold points now give a figure, and the 3.2 GHz points miss by the sampler's delay | `signoff sim benches/outside_ci.toml monitor --corner CORNER --at fin_ghz=F -j 1`, schematic |
