# Block benches

The block benches simulate one cell of the IP, or a short chain of cells, on the schematic (transistor netlist). Most of them are plain ngspice decks, which signoff runs as deck benches and which the model's fit runs at every corner. The rest are Python scripts that build their decks with `parade_tap.blocks`.

## Decks

A deck begins with its title line and `.include` lines for the ASAP7 models and the project's cells. It takes the corner from the parameters {vdd}, {rspread}, {cspread} and {wire}, and prints each figure as a `name = number` line from its `.control` block. signoff drops the deck's own model and cell includes and supplies the corner header and the cells that the bench lists. The assemblies pt_line and pt_core are not cells, so a deck includes them itself.

The sign-off run runs a deck bench only when a row reads one of its figures, which makes block_startup the one deck bench of the sign-off run: the model's fit runs a copy of the start-up deck that stops 1 ns after the PRESET release, so the rows startup_recovery (at most 80 ns) and startup_preset (at most 20 ns) run the whole deck at the three corners, about 10 s of CPU each.

You run one deck at one corner with signoff. The line deck is no sign-off bench of its own, because every model fit (in the model, loop and logic benches) runs it at the corner already:

    signoff sim signoff/parade_tap.toml block_pfd --corner ss_cold --out /tmp/$USER/pfd -j 1

The model's fit (`model/fit.py`) runs the decks of the table below in the same way. It replaces the model and cell includes with the header and netlist that it is given, runs each deck through `parade_tap.spice`, and fails when a deck fails, when a figure is missing or when a figure lies outside the range of its unit. To fit a corner outside signoff, run `python3 -m model.fit --corner tt --folder /tmp/$USER/fit`, which builds the header from the `[[corner]]` tables of the limits file and the netlist from the cells of signoff/parade_tap.toml.

| Deck | Bench | Cells | Figures | Model parameters |
|---|---|---|---|---|
| line.sp | (model fit only) | pt_core with pt_inbuf and pt_bias | per band and step: VCTRL, VREG, P8 swing, running flag, line delay P0 to P8, VREG before and after the step, the input clock edge to P0 and the P0 edge to the decision of the harmonic sampler on P2 | bands, tuning_clock_hz, reg_pole_hz, ck_to_p0_s, t_r_s |
| interp_delay.sp | block_interp_delay | pt_line with the P0 and P1 restorer and sampler loads, pt_interp on code 0 | P0 rising edge to CKOUT in band 0 at VCTRL = VDD - 0.11 V | interp_delay_s (not run by the loop bench's fit) |
| pump.sp | block_pump | pt_cp, pt_bias, pt_reg | I_up and I_dn at every ICP code, and the idle current, from VL to VH in 30 mV steps | pump, leak_a |
| cloop.sp | block_cloop | pt_cp, pt_bias, pt_reg | VCTRL slope with INC held and with DEC held at ICP code 2, VCTRL that PRESET holds, and the preset settling from 0 V and from VDD with the pump idle | c_loop_f, preset_vctrl_v, preset_rise_s, preset_fall_s |
| pfd.sp | block_pfd | pt_pfd, pt_cp, pt_bias, pt_reg | VCTRL drift a cycle in three groups of three cycles with REF and FB in phase, INC and DEC widths, reset release | pfd_offset_s, overlap_s, blind_s |
| ladder.sp | block_ladder | pt_ladder and the three rail comparators | VREFHI, VREFSR, VREFLO and the ladder current | vref_hi_v, vref_sr_v, vref_lo_v |
| startup.sp | block_startup | pt_bias, pt_cp, pt_reg | bias settling from the supply ramp, pump recovery after the PRESET release, preset settling on a band step | t_start_s (the rows startup_recovery and startup_preset judge the other two at every corner) |
| settle.sp | (model fit only) | pt_core with pt_inbuf and pt_bias | VREG over the last two periods at a held VCTRL and its change from the two before, at the tuning clock and at 3.2 GHz, or for the loop bench at its own input clock alone | follower_shift_v, follower_shift_slope_v, follower_clock_hz |

### Line delay

line.sp runs one transient at 2.4 GHz through a 50 Ω source. Each band is swept from VH = VDD - 60 mV down to VH - 0.33 V in six steps of 66 mV, and every band starts again at VH, because a line that has stopped does not start again while VCTRL rises. A step lasts 0.7 ns (0.9 ns for the first step of a band, 1.2 ns from the operating point), and the run takes a 4 ps maximum step. VREG is averaged over the last full period of the step, and the delays are taken in the last 0.4 ns. The tap timing figures that the model takes (ck_to_p0_s, t_r_s) come from the step whose line delay is nearest the clock period.

The line delay is the sum of the eight stage delays from P0 to P8. Each stage delay runs from the first differential crossing of a tap in the window to the next crossing of the following tap. A delay longer than the clock period is therefore measured at its own value, without pairing P0 and P8 edges a period apart, which is what band 3 at ss_cold needs near VH. A step where P8 swings less than VREG, where a tap does not cross zero, or where one stage takes longer than half a period has running = 0 and no delay, and the fit puts NaN there and at every lower step of the band. A stage edge that arrives after the step has ended is counted in late_edges. Its delay is kept, because the edge left in the settled part of the step, and the fit notes how many steps had one.

The regulator pole is taken from the same run. The fit solves each step down for the time constant of a first-order decay from VREG before the step, VREG averaged over one period from 50 ps after it, and the settled VREG, and uses the median over the steps whose line runs with VREG above 0.25 V. An ac analysis would not serve here, because the line draws its load current only while it switches.

### Settled supply

settle.sp holds VCTRL at the lock point that the search rule gives on the line deck's curves, once at the tuning clock and once at 3.2 GHz, and the fit writes the band, VCTRL and start VREG into a copy of the deck. Each copy starts its operating point from the deck run before it in the same fit (the line deck, then the copy at the tuning clock), which takes a few Newton iterations in place of about a thousand of gmin stepping. The loop bench's fit runs the deck once, at the lock point of its own input clock, started from the line deck's operating point. VREG starts 20 mV below the curve's value through `.ic`, because the follower pulls VREG up within a few periods while only the line current pulls it down. The deck runs 3.2 ns at a 4 ps maximum step, about 11 s at tt.

### Time step

The line and settle decks run at a 4 ps maximum step, and the interpolator and phase detector decks at 2 ps. Against the 2 ps and 1 ps steps that they used before, every band-curve delay of the fit stayed within 2 %, every VREG within 0.5 mV and every other parameter within 1.5 % at tt, ss_cold and ff_hot, and the fit's CPU fell from 131 to 141 s to 94 to 100 s (doc/attempts/bench_cpu.md).

### Interpolator delay

interp_delay.sp drives pt_interp on code 0 from pt_line, so that the taps carry real edges through their own tap buffers. The interpolator is kept out of line.sp because it adds a quarter to that deck's run time and sits behind the tap buffers. CKOUT is loaded by an inverter with the gate fins of the monitor sampler's clock pin. The sampler itself, on CK and CKB, stops the operating point from converging at ss_cold.

### Phase detector

pfd.sp drives REF and FB in phase through a 50 Ω source and two inverters each. The first FB pulse starts 60 ps early, so that the first REF edge after arming is taken, because a DEC pulse a whole period long would take the pump's idle buffer many cycles to recover from. The steady drift is extrapolated from the three group means as a geometric settling, and the zero-charge offset is that drift divided by the VCTRL slope of cloop.sp at the same pump current. A positive offset means that FB must arrive after REF for zero net charge.

## Python benches

You run these from the project root. A bench takes `--corner` (tt, ss_cold or ff_hot), prints a line for each simulation as it starts and finishes, and exits non-zero when a simulation fails or a check is missed. It works in $SIGNOFF_DIR when that is set, otherwise in the folder given by `--dir`, or else in a fixed folder under /tmp.

| Command | Corners by default | What it prints |
|---|---|---|
| `python3 benches/blocks/ckdet.py --fin-ghz 2.4` | tt | CKLOSS peak while the clock runs and its delay after the clock stops low and high |
| `python3 benches/blocks/inbuf.py --fin-ghz 3.2` | tt | CKIN to CK delay, CK and CKB crossing skews, CK 20-80 % rise time and supply current |
| `python3 benches/blocks/div8.py --fin-ghz 3.2` | tt | input periods per CLKDIV period from 8 random start states |
| `python3 benches/blocks/interp.py --fin-ghz 3.2` | tt | delay and step at every fine code of sector 0, endpoint INL and monotonicity |
| `python3 benches/blocks/sampler.py` (`--n` for pt_sampler_n) | tt | decision time for 1, 10 and 100 mV steps at each common mode, as `name = number` lines |

## Loads

VCTRL is loaded by pt_reg in every deck that holds the pump. The clocks of pfd.sp reach pt_pfd through a 50 Ω source and two inverters of 2 and 4 fins. The deck inverters stand for the restorer outputs, which drive REF and FB in the IP.

## Bias and phase detector

pt_bias sets its current as V_GS of one nmos_lvt device (Nr1, 1 µA a fin) over Rref = 65 kΩ × rspread. At that density the corner shift of V_GS follows rspread, so the unit current stays within about 10 % of 4 µA at every corner. The current is mirrored into two diode-connected unit sinks (VBN) and, through two sinks at VBN, into two diode-connected unit sources (VBP). A sense inverter on the resistor node turns on a start-up device that feeds Rref until the loop runs.

pt_pfd has three TSPC flops with a one-stage reset path: the REF flop (data ARMED), the FB flop (data PDEN) and the arming flop (clocked by FB, data PDEN, held cleared while PDEN is low). INC and DEC are reset together one NAND pair after both are set, and also while PDEN is low. A dummy flop on REF gives REF the same load as FB. Each output drives the pump through an inverter pair with a weak latch, so that INCB and DECB follow INC and DEC by about one stage.

## Pump currents

The currents below are I_up and I_dn at VCTRL = 0.46 V from the pump deck of the model fits in `signoff sim signoff/parade_tap.toml model --corner CORNER --out /tmp/pt/corners/m3_CORNER -j 1` on the schematic.

| ICP1 ICP0 | I_up, I_dn at tt | at ss_cold | at ff_hot |
|---|---|---|---|
| 00 | 55.6, 55.9 µA | 49.6, 49.9 µA | 61.0, 60.5 µA |
| 01 | 67.5, 67.6 µA | 60.3, 60.3 µA | 73.7, 73.3 µA |
| 10 | 75.5, 75.4 µA | 67.3, 67.3 µA | 82.3, 81.7 µA |
| 11 | 87.4, 87.0 µA | 78.0, 77.6 µA | 95.0, 94.4 µA |

## Fitted parameters

The scalars below come from the schematic, in the runs `python3 -m model.fit --corner CORNER --folder /tmp/pt/h3/fit2_CORNER` of commit 4f3dd4d. The band curves and pump currents are in the params.json that each run writes.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| c_loop_f | 1.011 pF | 1.207 pF | 0.816 pF |
| leak_a | +0.18 nA | -0.02 nA | +21.8 nA |
| pfd_offset_s | -1.53 ps | -2.94 ps | -0.31 ps |
| overlap_s | 24.1 ps | 26.8 ps | 22.7 ps |
| blind_s | 45.5 ps | 49.9 ps | 43.0 ps |
| reg_pole_hz | 969 MHz | 870 MHz | 1121 MHz |
| t_r_s | 30.9 ps | 32.4 ps | 30.1 ps |
| ck_to_p0_s | 134.2 ps | 113.3 ps | 132.1 ps |
| interp_delay_s | 105.8 ps | 130.6 ps | 91.2 ps |
| vref_lo_v, vref_sr_v, vref_hi_v | 0.230, 0.530, 0.660 V | 0.219, 0.503, 0.627 V | 0.242, 0.557, 0.693 V |
| preset_vctrl_v | 0.634 V | 0.603 V | 0.666 V |
| t_start_s | 29.6 ns | 43.4 ns | 18.4 ns |
| CPU of the fit (line deck) | 222 s (177 s) | 220 s (179 s) | 195 s (155 s) |

The CPU was taken on the shared machine with other simulations running. The line deck holds about 600 transistors and ran 18.2 ns at a 1 ps step in that commit, so it took most of the fit's time.
