# Blocks and ports

Every analog block is one subcircuit in its own file under spice/, named after the cell. The port order below is the order of the `.subckt` line. pt_line and pt_dll are assemblies of leaf cells and are included by the benches that use them, so they are not listed as cells in signoff/parade_tap.toml.

## Conventions

- Devices are BSIM-CMG FinFETs from the kit (nmos_slvt, nmos_lvt, nmos_rvt, pmos_slvt, pmos_lvt, pmos_rvt), sized by `nfin` at `l=20n`. Instance names start with N. A long device is a stack of two fins in series.
- Every internal net carries `0.15f*wire` to VSS. Every tap line (PH, NH) carries `1f*wire` to VSS, placed in pt_line at the tap buffer output.
- Designed capacitors are written as `value*cspread` and designed resistors as `value*rspread`, because the kit has neither device.
- No `m=` is put on a subcircuit of the project. Repeat the instance instead.
- Logic-level control inputs (band, ICP, PRESET, PDEN, lane code) swing from VSS to VDD.
- Tap signals swing from VSS to VREG and come in complementary pairs (P for true, N for complement).

## Bias

pt_bias makes two gate voltages for every current source in the IP. VBN is the gate voltage at which a unit NMOS sink (two nmos_lvt of nfin=2 in series) carries 4 µA, and VBP is the same for a unit PMOS source (two pmos_lvt of nfin=2 in series). A block that needs k units uses devices of nfin=2k in the same stack, or k repeated unit stacks.

## Leaf cells

| Cell | Ports | Notes |
|---|---|---|
| pt_inbuf | CKIN CK CKB VDD VSS | CMOS input buffer, CK and CKB at VDD swing |
| pt_stage | INP INN OUTP OUTN B0 B1 VREG VSS | one pseudo-differential line stage on VREG, band bits B0 (1 unit) and B1 (2 units) |
| pt_tapbuf | INP INN OUTP OUTN VREG VSS | drives one tap pair onto its lines |
| pt_reg | VCTRL VREG VBN VDD VSS | nmos_slvt follower, bleeder sink on VBN, VREG decoupling |
| pt_bias | VBN VBP VDD VSS | reference with start-up |
| pt_cp | INC INCB DEC DECB PRESET ICP0 ICP1 VBN VBP VCTRL VDD VSS | pump, replica and amplifier, sink bias from a tracking reference on VCTRL, C_loop, rvt preset switch into a divider that holds VCTRL near VH, gate-driver boost while PRESET is high |
| pt_pfd | REF FB PDEN INC INCB DEC DECB VDD VSS | INC is asserted while REF leads FB, DEC while FB leads REF; arms on the first FB edge after PDEN |
| pt_restore | INP INN OUT OUTCK VDD VSS | VREG-swing pair to a VDD-swing edge (OUT), and the inverted sampler clock buffer (OUTCK) with its three sampler clock loads |
| pt_sampler | INP INN CLK Q QB VDD VSS | PMOS-input StrongARM with SR latch, for inputs near VSS or at VREG swing; it evaluates while CLK is low |
| pt_sampler_n | INP INN CLK Q QB VDD VSS | NMOS-input StrongARM with SR latch, for inputs near VDD; it evaluates while CLK is high |
| pt_ladder | VREFLO VREFSR VREFHI VDD VSS | resistor ladder for the rail and search comparator thresholds |
| pt_interp | PH0 … PH7 NH0 … NH7 EVEN0 … EVEN3 ODD0 … ODD3 WEIGHT0 … WEIGHT15 VBP CKOUT VDD VSS | lane interpolator and CML-to-CMOS output buffer |
| pt_div8 | CK CLKDIV VDD VSS | three TSPC divide-by-2 stages |
| pt_ckdet | CK VBP CKLOSS VDD VSS | missing-clock detector |

In every sampler, Q is high when INP was above INN at the decision.

## Assemblies

pt_line has the ports CKP CKN B0 B1 P0 N0 … P8 N8 PH0 NH0 … PH8 NH8 VREG VSS. It contains L1, L2, D0 to D8 and the dummy D9 (all pt_stage), and one pt_tapbuf on each tap P0 to P8. Pk and Nk are the stage outputs, and PHk and NHk are the tap lines.

pt_core has the ports CKP CKN B0 B1 VCTRL VBN REF FB HL0 HL1 HL2 PH0 NH0 … PH8 NH8 VREG VDD VSS. It contains pt_reg, pt_line and every tap load: on each tap one pt_restore input and one pt_sampler input. The restorer on P0 gives REF and clocks the three harmonic samplers on P2, P4 and P6 (HL0 to HL2) from its OUTCK. The restorer on P8 gives FB and drives three dummy sampler clocks from its OUTCK, so that REF and FB carry the same load. The restorers and samplers on the other taps are dummies with their outputs unloaded. The tuning bench and pt_dll both use pt_core, so the line sees the same loads in both.

pt_dll is the whole IP with one lane. Its ports are those of the architecture, with the buses written bit by bit: CKIN PH0 … PH7 NH0 … NH7 CKOUT CLKDIV CKLOSS B0 B1 ICP0 ICP1 PRESET PDEN EVEN0 … EVEN3 ODD0 … ODD3 WEIGHT0 … WEIGHT15 HL0 HL1 HL2 RAILHI RAILSR RAILLO ALIVE MON VDD VSS. HL0 is the P2 sampler, HL1 the P4 sampler and HL2 the P6 sampler. VCTRL and VREG are internal nets of pt_dll.

## Lane code

A lane code c from 0 to 127 has the sector s = c / 16 and the fine step f = c mod 16. The output edge is tap s delayed by f/16 of a tap spacing, so it blends tap s with weight (16 - f)/16 and tap s + 1 (tap 0 after tap 7) with weight f/16.

WEIGHT is a thermometer code filled from WEIGHT0 upward. A unit whose WEIGHT bit is 1 is steered to the odd mux, and a unit whose bit is 0 to the even mux.

| Sector s | EVEN one-hot index | ODD one-hot index | Ones in WEIGHT |
|---|---|---|---|
| 0 | 0 (tap 0) | 0 (tap 1) | f |
| 1 | 1 (tap 2) | 0 (tap 1) | 16 - f |
| 2 | 1 (tap 2) | 1 (tap 3) | f |
| 3 | 2 (tap 4) | 1 (tap 3) | 16 - f |
| 4 | 2 (tap 4) | 2 (tap 5) | f |
| 5 | 3 (tap 6) | 2 (tap 5) | 16 - f |
| 6 | 3 (tap 6) | 3 (tap 7) | f |
| 7 | 0 (tap 0) | 3 (tap 7) | 16 - f |

Code 3, for example, has EVEN0 and ODD0 set and three ones in WEIGHT, which gives 13/16 of tap 0 and 3/16 of tap 1.
