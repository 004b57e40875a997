# Loop error ripples with CLKDIV at ff_hot

## What failed

In `signoff sim signoff/parade_tap.toml loop --corner ff_hot --at fin_ghz=2.4 --out /tmp/pt/h4/ff_hot2` (schematic), the point at 2.4 GHz in band 3 reached a steady D - T of about -4.3 ps, but the error repeated a pattern of eight periods from -3.8 to -4.9 ps. The spread over the lock window was 1.09 ps against the 1 ps that the lock rule allows, so loop.locked was 0. The static error was 4.35 ps and the worst spacing error 4.06 ps in the same run.

## Cause

The pattern repeats every CLKDIV cycle, so it comes from the logic clock: the divider and the rail samplers that CLKDIV clocks disturb VCTRL or VREG once a cycle. It is 0.6 ps peak to peak at tt and 3.2 GHz in band 0 and 0.95 ps at tt and 2.4 GHz in band 1 (runs /tmp/pt/h4/base32 and /tmp/pt/h4/base24), and 1.1 ps at ff_hot, where the line is most sensitive to VREG in band 3.

## Fix

Open. In the sign-off run at ff_hot and 2.4 GHz, VCTRL steps by +0.24 mV at one period of each CLKDIV cycle and by -0.22 mV four periods later, at the two CLKDIV edges, and VREG follows. That is about 0.25 fC on C_loop at each edge, the order of the gate-drain charge of the two 16-fin NMOS input pairs of RAILSR and RAILHI, which sample VCTRL directly. At the S of band 3 at ff_hot a 0.25 mV step moves the line by about 0.6 ps, and the loop's response widens the pattern to 1.1 to 1.2 ps. The pump resize and the new ICP table did not change it (1.13 and 1.17 ps in doc/attempts/lock_all.md). A fix needs the sampler inputs isolated from C_loop in pt_dll, for example a series resistor and a capacitor at each sampler input whose time constant is longer than a CLKDIV period, so that the opposite kicks of the two edges cancel there. A larger C_loop also scales the steps down, at the cost of pump current in proportion. The disturbance must be found and reduced in the circuit (the sampler kickback onto VCTRL and VREG, and the divider's supply current), because the lock rule and the static error both see it.
