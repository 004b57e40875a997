# parade-tap datasheet

parade-tap is a delay-locked loop that turns a 2.4 to 3.2 GHz clock into eight phases 45° apart on ASAP7 at 0.7 V. The line runs from VREG, the source of an nmos_slvt follower whose gate is the loop capacitor, and a two-bit switched load on every stage sets the band. This page gives the design as it stands and the figures measured on it. Every figure is from the schematic (transistor netlists with estimated wire loads) and names its run. Nothing here is from an extracted layout, because no layout of the analog blocks is drawn on this kit.

## Operation

After reset the logic selects a band and presets VCTRL, then enables the phase detector, which arms on the first FB edge. The pump then lengthens the line until P8 lines up with the next P0. The band is the first, counted from the shortest delay, whose lock point leaves VREG above the search threshold (VREG_LO + 30 mV in bands 0 to 2). The pump trim ICP follows the band.

| Quantity | Value |
|---|---|
| VREG_LO | 0.25 V |
| Search threshold on VREG | 0.28 V (bands 0 to 2) |
| VCTRL window | VL (VREG at VREG_LO) to VH = VDD - 60 mV |
| RAILLO threshold (VREFLO) | 0.23 V at VDD = 0.70 V, ratiometric |
| RAILHI threshold (VREFHI) | VDD - 40 mV |
| C_loop | 1 pF × cspread |
| I_cp for ICP = 0 to 3 | 46, 56, 66, 76 µA at tt |
| ICP after reset | 2 in bands 0 and 1, 3 in bands 2 and 3 |
| Follower | nmos_slvt, 96 fins |
| VREG decoupling | 0.5 pF × cspread |

## Block figures at tt

| Block | Figure | Value | Run |
|---|---|---|---|
| pt_bias | unit sink and source current | 4.01 and 4.00 µA | `python3 benches/blocks/bias_startup.py` |
| pt_cp | worst I_up/I_dn mismatch, VCTRL 0.40 V to VH, every ICP code | 0.88 % | `python3 benches/blocks/cp_currents.py --corner tt` |
| pt_pfd with pt_cp | INC and DEC overlap | 22.3 ps | `python3 benches/blocks/pfd_cp.py --corner tt --fin-ghz 3.2` |
| pt_pfd with pt_cp | zero-charge phase offset at ICP = 01 | -0.90 ps | same run |
| pt_pfd | blind time | 40 to 60 ps | same run |
| pt_cp | leakage into VCTRL at ff_hot, pump idle, PRESET low | +21.5 nA at 0.40 V, -14.6 nA at VH | `python3 benches/blocks/cp_leakage.py --corner ff_hot` |
| pt_restore | FB less REF skew with equal inputs | -0.30 ps | `python3 benches/blocks/restore.py --corner tt` |
| pt_restore and pt_sampler | t_r, P0 crossing to sampler output | 37.1 ps worst | same run |
| pt_div8 | output period in input periods, 2.4 and 3.2 GHz | 8.000 | `signoff sim signoff/parade_tap.toml divider --corner tt` |
| pt_interp | steps over sector 0 at 3.2 GHz, stand-in taps | 2.33 to 2.73 ps | `python3 benches/blocks/interp.py --fin-ghz 3.2` |

## Tuning

The tuning bench holds VCTRL on a staircase in each band, clocks the line at 2.4 GHz and measures the delay from P0 to P8 at every step, with the real restorer, sampler and interpolator loads on the taps. The window low end VL is the VCTRL at which VREG reaches VREG_LO. A band whose line passes no edge at the lower steps is judged on its measured part only, so fmin and the overlap come out pessimistic there.

![Tuning curves at tt](plots/tuning_tt.png)

## Lock

The loop bench measures its own band curve at the input frequency, chooses the band as the search does, presets VCTRL so that the line is 12 % short of a period, and starts the transient from the operating point of the bias and the pump. After 60 periods it steps the input phase by T/16. The figures of every point are in the results table of the README. At tt the loop locks in band 0 at 3.2 GHz and in band 1 at 2.4 GHz, with a static phase error of 2.5 ps and a bandwidth of 77 and 90 MHz.

![Lock transient at tt, 3.2 GHz](plots/lock_tt_3g2.png)

The plot comes from a run of benches/loop.py at tt and 3.2 GHz outside sign-off, on the same cells.

## Known limits of this design

The rows not met and the parts not built are listed in signoff/pending with their reasons, and each design failure met so far has a note in doc/failures.
