# monitor_agreement

The specification asks that the crossing code found by the alignment monitor lie within 2 codes of the crossing read from the waveforms (monitor_agreement), with 1 code as a stretch goal (monitor_agreement_stretch), at every corner and at 2.4 and 3.2 GHz.

## How the monitor bench measures it

The monitor bench drives pt_interp from eight stand-in stage outputs one T/8 apart, each through 200 Ω and pt_tapbuf on the VREG of the lock point that the band search accepts. CK comes from pt_inbuf with the loads it carries in pt_dll, and pt_sampler_n samples CK and CKB on every CKOUT rising edge. A probe run at code 0 gives the code at which CKOUT should meet CK. The sweep then steps through 9 codes, from 5 below that code to 3 above it, and holds each code for 2 settling periods and 16 decisions (monitor_samples in the control table).

The sweep crossing is the first code at which at least half of the 16 decisions are ones, after a code at which fewer are. The waveform crossing is the code at which the mean CKOUT to CK offset rises through zero, interpolated between codes. `code_error` is the distance between the two.

On every point run so far the sweep crossing lies 1.8 to 2.2 codes below the waveform crossing, and the waveform crossing lies within 1.1 codes of the code expected from the probe, so the 9 codes hold both crossings with at least 2 codes to spare.

## Results

Every figure is from the schematic. The runs with 9 codes at a 3 ps step were made with `signoff sim signoff/parade_tap.toml monitor --corner CORNER --at fin_ghz=F --out DIR -j 1`. The earlier runs swept 16 codes at a 2 ps step with the same command.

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
| ss_cold | 2.4 and 3.2 | both | | | no figure, see below | |

monitor_agreement is missed at tt 3.2 GHz (2.128 codes) and met by 0.01 to 0.2 codes at the other points with a figure. The tt 3.2 GHz lock point moved from VREG 0.3207 V to 0.3247 V between the two runs there. In both, the sampler turns to ones where CKOUT leads CK by 5.1 to 6.7 ps, and the figure moves by a fraction of a code with where the codes fall around that threshold. monitor_agreement_stretch (1 code) is missed at every point.

At ss_cold the operating point of the probe deck fails at both frequencies, so that corner has no figure. The changes tried on it are in the failure note "Monitor bench stops at its operating point at ss_cold".

## Run time

A 3 ps step moved the CKOUT edges of the tt 2.4 GHz sweep by 0.03 ps against a 2 ps step over its first two codes and cut the CPU of that run by a tenth. A 5 ps step aborted with "timestep too small", and at tt 3.2 GHz the 3 ps probe and sweep both aborted (trouble at CKIN) and were repeated at 2 ps, which cost that point about 130 s of CPU. The time of the sweep is set by the number of CK periods simulated, which is 18 a code, so the 9 codes save most of the CPU. The lock search costs another 80 to 100 s a point, which is why the bench still takes more than 300 s.

## Attempts

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | 9 codes in place of 16, 3 ps step in place of 2 ps, operating point retried with the shunt options | tt 2.4 GHz: 1.897 codes, ff_hot 2.4 GHz: 1.988 codes, tt 3.2 GHz: 2.128 codes, ff_hot 3.2 GHz: 1.835 codes, ss_cold: no figure | `signoff sim signoff/parade_tap.toml monitor --corner CORNER --at fin_ghz=F -j 1`, schematic |

The offset is in the sampler. At tt 2.4 GHz its decisions turn to ones at code 66, where CKOUT still leads CK by 6.7 ps, which is 2 codes of 3.26 ps. The stretch goal needs that offset below one code.
