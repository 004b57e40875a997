* pt_stage line stage

.subckt pt_stage INP INN OUTP OUTN B0 B1 VREG VSS

* main inverters
Nn1 OUTP INN VSS VSS nmos_slvt l=20n nfin=6 $ 6 fins: the line draws about 0.2 mA at 3.2 GHz, within the follower
Np1 OUTP INN VREG VREG pmos_slvt l=20n nfin=6 $ slvt for headroom, band 0 at VH is 27 ps a stage at ss_cold
Nn2 OUTN INP VSS VSS nmos_slvt l=20n nfin=6
Np2 OUTN INP VREG VREG pmos_slvt l=20n nfin=6

* cross-coupled keepers
Nk1 OUTP OUTN VSS VSS nmos_slvt l=20n nfin=2 $ a third of the main inverter
Nk2 OUTP OUTN VREG VREG pmos_slvt l=20n nfin=2
Nk3 OUTN OUTP VSS VSS nmos_slvt l=20n nfin=2
Nk4 OUTN OUTP VREG VREG pmos_slvt l=20n nfin=2

* fixed load
Cfp OUTP VSS {1.3f*cspread} $ sets band 0 near 27 ps a stage at VH, ss_cold, against the 35 ps budget
Cfn OUTN VSS {1.3f*cspread}

* band loads, B0 one unit and B1 two
C0p OUTP s0p {1.6f*cspread} $ unit: band 3 at VREG_LO is 61 ps a stage at ff_hot, against 57 ps
Ns0p s0p B0 VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: R_on C_unit under a tenth of the stage delay
C0n OUTN s0n {1.6f*cspread}
Ns0n s0n B0 VSS VSS nmos_slvt l=20n nfin=2
C1p OUTP s1p {3.2f*cspread}
Ns1p s1p B1 VSS VSS nmos_slvt l=20n nfin=4 $ twice the unit switch for twice the capacitor
C1n OUTN s1n {3.2f*cspread}
Ns1n s1n B1 VSS VSS nmos_slvt l=20n nfin=4

* wire loads
Cw1 OUTP VSS {0.15f*wire}
Cw2 OUTN VSS {0.15f*wire}
Cw3 s0p VSS {0.15f*wire}
Cw4 s0n VSS {0.15f*wire}
Cw5 s1p VSS {0.15f*wire}
Cw6 s1n VSS {0.15f*wire}

.ends pt_stage
