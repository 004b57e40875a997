# Power

parade-tap draws its power from one VDD. The analog part is pt_dll: input buffer, bias, regulator and line with their tap loads, PFD and pump, rail comparators, one lane's interpolator, the monitor sampler, the dividers and the clock-loss detector. The logic is pt_ctrl, clocked by CLKDIV at an eighth of the input. The specification bounds the typical power of both together at 3 mW, at tt and 3.2 GHz, with the analog blocks on transistors and the logic from synthesis. The power bench (`benches/power.py`) measures that figure as `power.total_mw`.

## Running the bench

signoff runs the bench at tt and 3.2 GHz only, as the specification asks:

    signoff sim signoff/parade_tap.toml power --corner tt --at fin_ghz=3.2 -j 1

The bench prints `total_mw`, `analog_mw`, `logic_mw` and `cpu_s`, and a `note:` line for the lock point, the averaging window and its lock figures, each block's share, the logic share and the CPU. The bench fails when the line is not in lock over the window, when the shares do not add up to the supply current, or when any tool fails or leaves a report that cannot be read.

## Analog power

The bench first finds the lock point at the input frequency with `lockpoint.lock_point` (band, VCTRL and VREG), in its own run. It then simulates pt_dll with the loop closed. No operating point of the whole of pt_dll was found with the pump's tracking reference, so a start run of 0.6 ns lets every node come to rest under `uic` with the input clock held low, from VCTRL, both rail filter nodes and VREG at the lock point and pt_bias and pt_cp at their own operating point there, and the run starts from that state under `uic`. No source holds a node inside pt_dll after time zero. The outputs of pt_ctrl are held by sources at their values in lock:

| Input | Level |
|---|---|
| B0, B1 | the band of the lock point |
| ICP0, ICP1 | `icp_by_band` of `model/control.toml` for that band |
| PRESET | low |
| PDEN | high from half a period before the third input edge |
| EVEN, ODD, WEIGHT | lane code 0, the lane register's reset value (EVEN0 and ODD0 high, every WEIGHT low) |

The input clock comes from a 100 Ω source with 20 ps edges. The run lasts five CLKDIV cycles and one input period (12.9 ns at 3.2 GHz) with a 2 ps maximum step, one CLKDIV cycle more than the settling and the window, because the dividers may start in any phase. At least two CLKDIV cycles let the loop settle, and the bench averages the supply current over the last two whole CLKDIV cycles, rising edge to rising edge. Over the same window every FB edge must lie within 4 ps of one period after its REF edge, and a straight line fitted to D - T may move by at most 1 ps.

To split the current by block, the bench runs a copy of pt_dll in which each instance takes its supply through its own 0 V source. The copy is made from `spice/pt_dll.sp` on every run, so a block added there is split too, and an element other than an instance that touches VDD stops the bench. The shares must add up to the main supply's current within 0.01 %. The input clock source lies outside the IP and is not counted.

## Logic power

The bench synthesises pt_ctrl with Yosys (`read_slang`) onto the typical Liberty of the flow (`TC_NLDM_LIB_FILES` of `flow/config.mk`, ASAP7 RVT at 0.7 V), with the flow's don't-use list and tie cells. Icarus then simulates the gate netlist with the kit's gate models, CLKDIV at 400 MHz, in `benches/rtl/power_tb.sv`. The testbench answers as a line that locks in the band of the analog run: RAILSR is high in every band below it, HL reads 100, ALIVE toggles every four CLKDIV cycles, and MON turns high from lane code 64. The run goes from reset through the power-up preset, the band search and the lock checks, then a monitor sweep from code 0, which stops at the crossing at code 64, and one of 16 codes around the crossing, and 256 cycles of tracking. The bench checks that pt_ctrl locked in the band of the analog run with its ICP, found the crossing in both sweeps and was still in lock at the end.

OpenSTA reads the same Liberty, the netlist, `flow/pt_ctrl.sdc` and the VCD of the whole run, and reports the power. Every pin must take its activity from the simulation. The figure has no clock tree and no wiring, which the routed block of the flow bench would add.

## Results

All figures below come from the run `signoff sim` of the power bench `--corner tt --at fin_ghz=3.2 -j 1 --out /tmp/pt/power/final` at commit a2779e1, through a configuration that adds the power bench to `signoff/parade_tap.toml`. The analog figures are from the schematics on transistors, the logic from synthesis. The lock point was band 1 at VCTRL 0.5389 V and VREG 0.3247 V. Over the window (5.134 to 10.134 ns) D - T lay between -1.55 and -1.18 ps and drifted by -0.31 ps.

| Block | Current (µA) | Power (mW) |
|---|---|---|
| Input buffer | 23.2 | 0.0162 |
| Bias | 25.7 | 0.0180 |
| Core: regulator, line, tap buffers, restorers, harmonic samplers | 652.2 | 0.4565 |
| Phase detector | 45.6 | 0.0319 |
| Pump | 162.3 | 0.1136 |
| Ladder and rail samplers | 5.5 | 0.0039 |
| Interpolator | 99.6 | 0.0697 |
| Monitor sampler | 5.1 | 0.0036 |
| Dividers | 14.6 | 0.0102 |
| Clock detector | 9.4 | 0.0066 |
| Analog | 1043.3 | 0.7303 |
| Logic (978 cells, lock at cycle 160 of 2110) | | 0.1190 |
| Total | | 0.8493 |

The logic power is almost all internal power of its 217 flip-flops at 400 MHz (0.1154 mW), with 0.0034 mW of switching and 0.15 µW of leakage. The bench took 121 s of CPU, ngspice included, with the lock point confirmed in two line runs from a lock table that was removed later. Its own band search, which the bench now runs, costs about 25 s more at this point.

## Budget

The architecture splits the 3 mW of the specification from the 0.72 mW (1.03 mA) of analog supply measured at the corners landing. The measured shares stand against it as follows.

| Part | Blocks | Measured (mW) | Budget |
|---|---|---|---|
| Analog at the corners landing | all of pt_dll | 0.7303 | 0.72 measured then |
| Pump and its reference | pump, bias | 0.1316 | at most 0.25 more |
| Line, tap buffers and follower | core | 0.4565 | at most 1.5 more |
| Lane and monitor | interpolator, monitor sampler | 0.0733 | 0.1 more |
| Other analog | input buffer, PFD, ladder and rail samplers, dividers, clock detector | 0.0688 | within the 0.72 |
| Logic | pt_ctrl | 0.1190 | 0.2 |
| Margin | | | 0.25 |

The analog supply is 0.01 mW above the 0.72 mW of the landing, and the logic is 0.081 mW below its budget. When the pump work spends its 0.25 mW and the lane and monitor their 0.1 mW, the line work can spend up to 1.55 mW more (a core of about 2.0 mW, 4.4 times the present one) and still leave the 0.25 mW margin. When you change a block, run the bench again and compare its share with this table.

## Limits of the figure

The window holds two CLKDIV cycles. The second /8 dividers behind ALIVE8 and REFDIV8 repeat only every eight CLKDIV cycles, but in a 13.6 ns run of an uncommitted earlier version of the bench, started with `uic` (`--out /tmp/pt/power/run1`, schematic), the last two CLKDIV cycles differed by 0.11 µA.
