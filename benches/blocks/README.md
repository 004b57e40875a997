# Block benches

The block benches simulate one cell of the IP, or a short chain of cells, on the schematic (transistor netlist) at one or more corners. Each bench builds its decks with `parade_tap.blocks`, which takes the corner header from the `[[corner]]` tables of signoff/parade_tap.limits.toml (or from $SIGNOFF_HEADER when signoff runs that corner), includes the project's cells from spice/ and copies kit cells from the SL library with their transistors renamed for the OSDI model. The figures are computed by `parade_tap.measure` and `parade_tap.figures`, which are covered by the tests under tests/.

## Running a bench

You run every bench from the project root. A bench takes `--corner` (tt, ss_cold or ff_hot), prints a line for each simulation as it starts and finishes, and exits non-zero when a simulation fails or a check is missed. It works in $SIGNOFF_DIR when that is set, otherwise in the folder given by `--dir` or `--folder`, or else in a fixed folder under /tmp.

| Command | Corners by default | What it prints |
|---|---|---|
| `python3 benches/blocks/bias_startup.py` | all three, `--corner` repeatable | start-up time after supply ramps of 10 ns and 1 µs, unit sink and source currents, VBN, VBP and the bias supply current |
| `python3 benches/blocks/cp_currents.py` | all three, `--corner` and `--code` repeatable | mid-window I_up and I_dn at every ICP code and the worst up/down mismatch from 0.40 V to VDD - 60 mV |
| `python3 benches/blocks/cp_leakage.py` | ff_hot, `--corner` repeatable | VCTRL drift and net current with the pump idle and PRESET low, and the preset pull-up time |
| `python3 benches/blocks/pfd_cp.py --fin-ghz 3.2` | tt | net charge, INC and DEC widths and overlap against FB lag, the zero-charge offset, the gain, arming and blind time |
| `python3 benches/blocks/ckdet.py --fin-ghz 2.4` | tt | CKLOSS peak while the clock runs and its delay after the clock stops low and high |
| `python3 benches/blocks/inbuf.py --fin-ghz 3.2` | tt | CKIN to CK delay, CK and CKB crossing skews, CK 20-80 % rise time and supply current |
| `python3 benches/blocks/div8.py --fin-ghz 3.2` | tt | input periods per CLKDIV period from 8 random start states |
| `python3 benches/blocks/interp.py --fin-ghz 3.2` | tt | delay and step at every fine code of sector 0, endpoint INL and monotonicity |
| `python3 benches/blocks/restore.py` | tt | t_r and the FB less REF skew at 2.4 and 3.2 GHz, VREG 0.28 and 0.45 V |
| `python3 benches/blocks/sampler.py` (`--n` for pt_sampler_n) | tt | decision time for 1, 10 and 100 mV steps at each common mode |
| `python3 benches/blocks/ladder.py` | tt | VREFHI, VREFLO and the ladder current |

The benches restore.py, sampler.py and ladder.py print their results as `name = number` lines.

## Stimulus and loads

The clocks reach pt_pfd through two kit INVx2 cells with 16 ps source edges. VCTRL is loaded by the regulator follower (300 nmos_slvt fins) with a bleeder on its source. A deck that contains pt_bias and holds nodes with .ic at ss_cold must seed the bias nodes with the `.nodeset` line that `blocks.bias_nodeset` returns, because the operating point does not converge otherwise.

## Bias, pump and phase detector

pt_bias sets its current as V_GS of one nmos_lvt device (Nr1, 1 µA a fin) over Rref = 65 kΩ × rspread. At that density the corner shift of V_GS follows rspread, so the unit current stays within about 10 % of 4 µA at every corner. The current is mirrored into two diode-connected unit sinks (VBN) and, through two sinks at VBN, into two diode-connected unit sources (VBP). A sense inverter on the resistor node turns on a start-up device that feeds Rref until the loop runs.

pt_cp is a current-steering pump. Its sink is a VBN mirror of 6.5 units, with trim legs of 1.5 units (ICP0) and 3 units (ICP1) switched at their gates. Its source is a set of single pmos_lvt devices with four fins for each sink fin, driven by an amplifier so that a replica branch (a quarter of the base leg) holds its output at VCTRL. The source current then equals the sink current wherever VCTRL sits in the window, including VDD - 60 mV where the sources are in triode. Every source leg has its own steering switches at 2 µA a fin, as the replica has. The steered-away currents flow into an idle node that a unity-gain buffer holds at VCTRL. C_loop (1 pF × cspread) and the rvt preset switch are inside the cell. VBP is not used inside pt_cp.

The currents below are the mid-window means of I_up and I_dn from `python3 benches/blocks/cp_currents.py --corner tt` on the schematic.

| ICP1 ICP0 | Sink legs | I_cp at tt | Share of 34 µA |
|---|---|---|---|
| 00 | 6.5 units | 25.9 µA | 0.76 |
| 01 | 8 units | 31.8 µA | 0.94 |
| 10 | 9.5 units | 37.7 µA | 1.11 |
| 11 | 11 units | 43.6 µA | 1.28 |

pt_pfd has three TSPC flops with a one-stage reset path: the REF flop (data ARMED), the FB flop (data PDEN) and the arming flop (clocked by FB, data PDEN, held cleared while PDEN is low). INC and DEC are reset together one NAND pair after both are set, and also while PDEN is low. A dummy flop on REF gives REF the same load as FB. Each output drives the pump through an inverter pair with a weak latch, so that INCB and DECB follow INC and DEC by about one stage.

The net charge a cycle is the steady value of an exponential fit to the VCTRL steps. The first FB edge after arming leaves DEC high for a whole period, and the replica loop and the idle buffer take about five cycles to recover from that step, so a plain average over the first cycles reads several aC high.
