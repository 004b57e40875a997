* pt_stage line stage

.subckt pt_stage INP INN OUTP OUTN B0 B1 VREG VSS

* main inverters
Nn1 OUTP INN VSS VSS nmos_slvt l=20n nfin=12 $ 12 fins for matching: twice the first cut, about 0.4 mA of line current at 3.2 GHz
Np1 OUTP INN VREG VREG pmos_slvt l=20n nfin=12 $ slvt for headroom, band 0 at VH is 28 ps a stage at ss_cold
Nn2 OUTN INP VSS VSS nmos_slvt l=20n nfin=12
Np2 OUTN INP VREG VREG pmos_slvt l=20n nfin=12

* cross-coupled keepers
Nk1 OUTP OUTN VSS VSS nmos_slvt l=20n nfin=4 $ a third of the main inverter
Nk2 OUTP OUTN VREG VREG pmos_slvt l=20n nfin=4
Nk3 OUTN OUTP VSS VSS nmos_slvt l=20n nfin=4
Nk4 OUTN OUTP VREG VREG pmos_slvt l=20n nfin=4

* fixed load
Cfp OUTP VSS {3.3f*cspread} $ twice the first cut plus the gates of restorer and sampler, which did not scale, so band 0 stays near 27 ps at VH, ss_cold
Cfn OUTN VSS {3.3f*cspread}

* band loads, B0 one unit and B1 two
C0p OUTP s0p {3.5f*cspread} $ unit: band 3 at VREG_LO stays above 57 ps a stage at ff_hot with the larger stage
Ns0p s0p B0 VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: R_on C_unit under a tenth of the stage delay
C0n OUTN s0n {3.5f*cspread}
Ns0n s0n B0 VSS VSS nmos_slvt l=20n nfin=4
C1p OUTP s1p {7.0f*cspread}
Ns1p s1p B1 VSS VSS nmos_slvt l=20n nfin=8 $ twice the unit switch for twice the capacitor
C1n OUTN s1n {7.0f*cspread}
Ns1n s1n B1 VSS VSS nmos_slvt l=20n nfin=8

* wire loads
Cw1 OUTP VSS {0.15f*wire}
Cw2 OUTN VSS {0.15f*wire}
Cw3 s0p VSS {0.15f*wire}
Cw4 s0n VSS {0.15f*wire}
Cw5 s1p VSS {0.15f*wire}
Cw6 s1n VSS {0.15f*wire}

.ends pt_stage
