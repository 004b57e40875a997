# Bias, pump and phase detector benches

## Design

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

## Running the benches

Every bench runs from the project root, takes `--corner` (tt, ss_cold or ff_hot, repeatable where it loops), prints one line for each simulation as it finishes, and exits non-zero when a simulation fails or a check is missed. Each works in $SIGNOFF_DIR when it is set and in a fresh folder under /tmp otherwise.

| Command | What it checks |
|---|---|
| `python3 benches/blocks/bias_startup.py` | supply ramps of 10 ns and 1 µs from 0 V, unit sink and source currents |
| `python3 benches/blocks/cp_currents.py` | I_up and I_dn from 0.40 V to VDD - 60 mV at every ICP code |
| `python3 benches/blocks/pfd_cp.py --fin-ghz 3.2` | net charge against phase offset, overlap, arming and blind time |
| `python3 benches/blocks/cp_leakage.py` | VCTRL drift with the pump idle and PRESET low, and the preset pull-up time |

The clocks reach pt_pfd through two kit INVx2 cells with 16 ps source edges. VCTRL is loaded by the regulator follower (300 nmos_slvt fins) with a bleeder on its source. Note that a deck holding pt_bias with .ic nodes at ss_cold needs the bias seeding that `bias_nodeset` in blocklib.py provides.

The net charge a cycle is the steady value of an exponential fit to the VCTRL steps. The first FB edge after arming leaves DEC high for a whole period, and the replica loop and the idle buffer take about five cycles to recover from that step, so a plain average over the first cycles reads several aC high.
