* pt_div8 clock divider by eight

.subckt pt_div8 CK CLKDIV VDD VSS

* first toggle stage
Np11 PS1 Q1 VDD VDD pmos_slvt l=20n nfin=2 $ two fins toggle at 3.2 GHz at ss_cold (divider bench)
Np21 A1 CK PS1 VDD pmos_slvt l=20n nfin=2
Nn31 A1 Q1 VSS VSS nmos_slvt l=20n nfin=1 $ one fin, A drives only the gate of Nn51
Np41 B1 CK VDD VDD pmos_slvt l=20n nfin=2
Nn51 B1 A1 ES1 VSS nmos_slvt l=20n nfin=2
Nn61 ES1 CK VSS VSS nmos_slvt l=20n nfin=2
Np71 Q1 B1 VDD VDD pmos_slvt l=20n nfin=2 $ drives the next stage clock and its own D input
Nn81 Q1 CK OS1 VSS nmos_slvt l=20n nfin=2
Nn91 OS1 B1 VSS VSS nmos_slvt l=20n nfin=2

* second toggle stage
Np12 PS2 Q2 VDD VDD pmos_lvt l=20n nfin=2 $ lvt to hold the dynamic nodes for a half period of CK / 2 at ff_hot
Np22 A2 Q1 PS2 VDD pmos_lvt l=20n nfin=2
Nn32 A2 Q2 VSS VSS nmos_lvt l=20n nfin=1
Np42 B2 Q1 VDD VDD pmos_lvt l=20n nfin=2
Nn52 B2 A2 ES2 VSS nmos_lvt l=20n nfin=2
Nn62 ES2 Q1 VSS VSS nmos_lvt l=20n nfin=2
Np72 Q2 B2 VDD VDD pmos_lvt l=20n nfin=2
Nn82 Q2 Q1 OS2 VSS nmos_lvt l=20n nfin=2
Nn92 OS2 B2 VSS VSS nmos_lvt l=20n nfin=2

* third toggle stage
Np13 PS3 Q3 VDD VDD pmos_lvt l=20n nfin=2 $ lvt as the second stage, CK / 4 half periods reach 833 ps
Np23 A3 Q2 PS3 VDD pmos_lvt l=20n nfin=2
Nn33 A3 Q3 VSS VSS nmos_lvt l=20n nfin=1
Np43 B3 Q2 VDD VDD pmos_lvt l=20n nfin=2
Nn53 B3 A3 ES3 VSS nmos_lvt l=20n nfin=2
Nn63 ES3 Q2 VSS VSS nmos_lvt l=20n nfin=2
Np73 Q3 B3 VDD VDD pmos_lvt l=20n nfin=2
Nn83 Q3 Q2 OS3 VSS nmos_lvt l=20n nfin=2
Nn93 OS3 B3 VSS VSS nmos_lvt l=20n nfin=2

* output buffer
Nnb1 QB Q3 VSS VSS nmos_slvt l=20n nfin=2 $ keeps the load off the dynamic output Q3
Npb1 QB Q3 VDD VDD pmos_slvt l=20n nfin=2
Nnb2 CLKDIV QB VSS VSS nmos_slvt l=20n nfin=4 $ drives the clock pins of the logic
Npb2 CLKDIV QB VDD VDD pmos_slvt l=20n nfin=4

* wire loads
Cw1 PS1 VSS {0.15f*wire}
Cw2 A1 VSS {0.15f*wire}
Cw3 B1 VSS {0.15f*wire}
Cw4 ES1 VSS {0.15f*wire}
Cw5 OS1 VSS {0.15f*wire}
Cw6 Q1 VSS {0.15f*wire}
Cw7 PS2 VSS {0.15f*wire}
Cw8 A2 VSS {0.15f*wire}
Cw9 B2 VSS {0.15f*wire}
Cw10 ES2 VSS {0.15f*wire}
Cw11 OS2 VSS {0.15f*wire}
Cw12 Q2 VSS {0.15f*wire}
Cw13 PS3 VSS {0.15f*wire}
Cw14 A3 VSS {0.15f*wire}
Cw15 B3 VSS {0.15f*wire}
Cw16 ES3 VSS {0.15f*wire}
Cw17 OS3 VSS {0.15f*wire}
Cw18 Q3 VSS {0.15f*wire}
Cw19 QB VSS {0.15f*wire}
Cw20 CLKDIV VSS {0.15f*wire}

.ends pt_div8
