* pt_interp lane interpolator and output buffer

.subckt pt_interp PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 NH0 NH1 NH2 NH3 NH4 NH5 NH6 NH7
+ EVEN0 EVEN1 EVEN2 EVEN3 ODD0 ODD1 ODD2 ODD3
+ WEIGHT0 WEIGHT1 WEIGHT2 WEIGHT3 WEIGHT4 WEIGHT5 WEIGHT6 WEIGHT7
+ WEIGHT8 WEIGHT9 WEIGHT10 WEIGHT11 WEIGHT12 WEIGHT13 WEIGHT14 WEIGHT15
+ VBP CKOUT VDD VSS

* select complements
NnEB0 EB0 EVEN0 VSS VSS nmos_slvt l=20n nfin=1 $ static select, minimum size
NpEB0 EB0 EVEN0 VDD VDD pmos_slvt l=20n nfin=1
NnEB1 EB1 EVEN1 VSS VSS nmos_slvt l=20n nfin=1
NpEB1 EB1 EVEN1 VDD VDD pmos_slvt l=20n nfin=1
NnEB2 EB2 EVEN2 VSS VSS nmos_slvt l=20n nfin=1
NpEB2 EB2 EVEN2 VDD VDD pmos_slvt l=20n nfin=1
NnEB3 EB3 EVEN3 VSS VSS nmos_slvt l=20n nfin=1
NpEB3 EB3 EVEN3 VDD VDD pmos_slvt l=20n nfin=1
NnOB0 OB0 ODD0 VSS VSS nmos_slvt l=20n nfin=1
NpOB0 OB0 ODD0 VDD VDD pmos_slvt l=20n nfin=1
NnOB1 OB1 ODD1 VSS VSS nmos_slvt l=20n nfin=1
NpOB1 OB1 ODD1 VDD VDD pmos_slvt l=20n nfin=1
NnOB2 OB2 ODD2 VSS VSS nmos_slvt l=20n nfin=1
NpOB2 OB2 ODD2 VDD VDD pmos_slvt l=20n nfin=1
NnOB3 OB3 ODD3 VSS VSS nmos_slvt l=20n nfin=1
NpOB3 OB3 ODD3 VDD VDD pmos_slvt l=20n nfin=1

* weight complements
NnWB0 WB0 WEIGHT0 VSS VSS nmos_slvt l=20n nfin=1
NpWB0 WB0 WEIGHT0 VDD VDD pmos_slvt l=20n nfin=1
NnWB1 WB1 WEIGHT1 VSS VSS nmos_slvt l=20n nfin=1
NpWB1 WB1 WEIGHT1 VDD VDD pmos_slvt l=20n nfin=1
NnWB2 WB2 WEIGHT2 VSS VSS nmos_slvt l=20n nfin=1
NpWB2 WB2 WEIGHT2 VDD VDD pmos_slvt l=20n nfin=1
NnWB3 WB3 WEIGHT3 VSS VSS nmos_slvt l=20n nfin=1
NpWB3 WB3 WEIGHT3 VDD VDD pmos_slvt l=20n nfin=1
NnWB4 WB4 WEIGHT4 VSS VSS nmos_slvt l=20n nfin=1
NpWB4 WB4 WEIGHT4 VDD VDD pmos_slvt l=20n nfin=1
NnWB5 WB5 WEIGHT5 VSS VSS nmos_slvt l=20n nfin=1
NpWB5 WB5 WEIGHT5 VDD VDD pmos_slvt l=20n nfin=1
NnWB6 WB6 WEIGHT6 VSS VSS nmos_slvt l=20n nfin=1
NpWB6 WB6 WEIGHT6 VDD VDD pmos_slvt l=20n nfin=1
NnWB7 WB7 WEIGHT7 VSS VSS nmos_slvt l=20n nfin=1
NpWB7 WB7 WEIGHT7 VDD VDD pmos_slvt l=20n nfin=1
NnWB8 WB8 WEIGHT8 VSS VSS nmos_slvt l=20n nfin=1
NpWB8 WB8 WEIGHT8 VDD VDD pmos_slvt l=20n nfin=1
NnWB9 WB9 WEIGHT9 VSS VSS nmos_slvt l=20n nfin=1
NpWB9 WB9 WEIGHT9 VDD VDD pmos_slvt l=20n nfin=1
NnWB10 WB10 WEIGHT10 VSS VSS nmos_slvt l=20n nfin=1
NpWB10 WB10 WEIGHT10 VDD VDD pmos_slvt l=20n nfin=1
NnWB11 WB11 WEIGHT11 VSS VSS nmos_slvt l=20n nfin=1
NpWB11 WB11 WEIGHT11 VDD VDD pmos_slvt l=20n nfin=1
NnWB12 WB12 WEIGHT12 VSS VSS nmos_slvt l=20n nfin=1
NpWB12 WB12 WEIGHT12 VDD VDD pmos_slvt l=20n nfin=1
NnWB13 WB13 WEIGHT13 VSS VSS nmos_slvt l=20n nfin=1
NpWB13 WB13 WEIGHT13 VDD VDD pmos_slvt l=20n nfin=1
NnWB14 WB14 WEIGHT14 VSS VSS nmos_slvt l=20n nfin=1
NpWB14 WB14 WEIGHT14 VDD VDD pmos_slvt l=20n nfin=1
NnWB15 WB15 WEIGHT15 VSS VSS nmos_slvt l=20n nfin=1
NpWB15 WB15 WEIGHT15 VDD VDD pmos_slvt l=20n nfin=1

* unit tails, steered to the odd mux when the weight bit is 1
NpU0 U0 VBP US0 VDD pmos_lvt l=20n nfin=2 $ one bias unit, 4 uA, 64 uA over the 16 tails
NpUS0 US0 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE0 TE WEIGHT0 U0 VDD pmos_slvt l=20n nfin=2 $ passes one unit with a few mV across it
NpO0 TO WB0 U0 VDD pmos_slvt l=20n nfin=2
NpU1 U1 VBP US1 VDD pmos_lvt l=20n nfin=2
NpUS1 US1 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE1 TE WEIGHT1 U1 VDD pmos_slvt l=20n nfin=2
NpO1 TO WB1 U1 VDD pmos_slvt l=20n nfin=2
NpU2 U2 VBP US2 VDD pmos_lvt l=20n nfin=2
NpUS2 US2 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE2 TE WEIGHT2 U2 VDD pmos_slvt l=20n nfin=2
NpO2 TO WB2 U2 VDD pmos_slvt l=20n nfin=2
NpU3 U3 VBP US3 VDD pmos_lvt l=20n nfin=2
NpUS3 US3 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE3 TE WEIGHT3 U3 VDD pmos_slvt l=20n nfin=2
NpO3 TO WB3 U3 VDD pmos_slvt l=20n nfin=2
NpU4 U4 VBP US4 VDD pmos_lvt l=20n nfin=2
NpUS4 US4 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE4 TE WEIGHT4 U4 VDD pmos_slvt l=20n nfin=2
NpO4 TO WB4 U4 VDD pmos_slvt l=20n nfin=2
NpU5 U5 VBP US5 VDD pmos_lvt l=20n nfin=2
NpUS5 US5 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE5 TE WEIGHT5 U5 VDD pmos_slvt l=20n nfin=2
NpO5 TO WB5 U5 VDD pmos_slvt l=20n nfin=2
NpU6 U6 VBP US6 VDD pmos_lvt l=20n nfin=2
NpUS6 US6 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE6 TE WEIGHT6 U6 VDD pmos_slvt l=20n nfin=2
NpO6 TO WB6 U6 VDD pmos_slvt l=20n nfin=2
NpU7 U7 VBP US7 VDD pmos_lvt l=20n nfin=2
NpUS7 US7 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE7 TE WEIGHT7 U7 VDD pmos_slvt l=20n nfin=2
NpO7 TO WB7 U7 VDD pmos_slvt l=20n nfin=2
NpU8 U8 VBP US8 VDD pmos_lvt l=20n nfin=2
NpUS8 US8 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE8 TE WEIGHT8 U8 VDD pmos_slvt l=20n nfin=2
NpO8 TO WB8 U8 VDD pmos_slvt l=20n nfin=2
NpU9 U9 VBP US9 VDD pmos_lvt l=20n nfin=2
NpUS9 US9 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE9 TE WEIGHT9 U9 VDD pmos_slvt l=20n nfin=2
NpO9 TO WB9 U9 VDD pmos_slvt l=20n nfin=2
NpU10 U10 VBP US10 VDD pmos_lvt l=20n nfin=2
NpUS10 US10 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE10 TE WEIGHT10 U10 VDD pmos_slvt l=20n nfin=2
NpO10 TO WB10 U10 VDD pmos_slvt l=20n nfin=2
NpU11 U11 VBP US11 VDD pmos_lvt l=20n nfin=2
NpUS11 US11 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE11 TE WEIGHT11 U11 VDD pmos_slvt l=20n nfin=2
NpO11 TO WB11 U11 VDD pmos_slvt l=20n nfin=2
NpU12 U12 VBP US12 VDD pmos_lvt l=20n nfin=2
NpUS12 US12 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE12 TE WEIGHT12 U12 VDD pmos_slvt l=20n nfin=2
NpO12 TO WB12 U12 VDD pmos_slvt l=20n nfin=2
NpU13 U13 VBP US13 VDD pmos_lvt l=20n nfin=2
NpUS13 US13 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE13 TE WEIGHT13 U13 VDD pmos_slvt l=20n nfin=2
NpO13 TO WB13 U13 VDD pmos_slvt l=20n nfin=2
NpU14 U14 VBP US14 VDD pmos_lvt l=20n nfin=2
NpUS14 US14 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE14 TE WEIGHT14 U14 VDD pmos_slvt l=20n nfin=2
NpO14 TO WB14 U14 VDD pmos_slvt l=20n nfin=2
NpU15 U15 VBP US15 VDD pmos_lvt l=20n nfin=2
NpUS15 US15 VBP VDD VDD pmos_lvt l=20n nfin=2
NpE15 TE WEIGHT15 U15 VDD pmos_slvt l=20n nfin=2
NpO15 TO WB15 U15 VDD pmos_slvt l=20n nfin=2

* even mux
NpSTE0 TE0 EB0 TE VDD pmos_slvt l=20n nfin=12 $ 12 fins drop about 60 mV at 64 uA, leaving the unit stack 0.21 V at ss_cold
NpATE0 OUTN PH0 TE0 VDD pmos_slvt l=20n nfin=8 $ 8 slvt fins hold the tail near 0.36 V at 64 uA, well above the 0.19 V load swing
NpBTE0 OUTP NH0 TE0 VDD pmos_slvt l=20n nfin=8
NpSTE1 TE1 EB1 TE VDD pmos_slvt l=20n nfin=12
NpATE1 OUTN PH2 TE1 VDD pmos_slvt l=20n nfin=8
NpBTE1 OUTP NH2 TE1 VDD pmos_slvt l=20n nfin=8
NpSTE2 TE2 EB2 TE VDD pmos_slvt l=20n nfin=12
NpATE2 OUTN PH4 TE2 VDD pmos_slvt l=20n nfin=8
NpBTE2 OUTP NH4 TE2 VDD pmos_slvt l=20n nfin=8
NpSTE3 TE3 EB3 TE VDD pmos_slvt l=20n nfin=12
NpATE3 OUTN PH6 TE3 VDD pmos_slvt l=20n nfin=8
NpBTE3 OUTP NH6 TE3 VDD pmos_slvt l=20n nfin=8

* odd mux
NpSTO0 TO0 OB0 TO VDD pmos_slvt l=20n nfin=12
NpATO0 OUTN PH1 TO0 VDD pmos_slvt l=20n nfin=8
NpBTO0 OUTP NH1 TO0 VDD pmos_slvt l=20n nfin=8
NpSTO1 TO1 OB1 TO VDD pmos_slvt l=20n nfin=12
NpATO1 OUTN PH3 TO1 VDD pmos_slvt l=20n nfin=8
NpBTO1 OUTP NH3 TO1 VDD pmos_slvt l=20n nfin=8
NpSTO2 TO2 OB2 TO VDD pmos_slvt l=20n nfin=12
NpATO2 OUTN PH5 TO2 VDD pmos_slvt l=20n nfin=8
NpBTO2 OUTP NH5 TO2 VDD pmos_slvt l=20n nfin=8
NpSTO3 TO3 OB3 TO VDD pmos_slvt l=20n nfin=12
NpATO3 OUTN PH7 TO3 VDD pmos_slvt l=20n nfin=8
NpBTO3 OUTP NH7 TO3 VDD pmos_slvt l=20n nfin=8

* summing loads
Rp OUTP VSS {3k*rspread} $ 0.19 V differential swing at 64 uA
Rn OUTN VSS {3k*rspread}
Cp OUTP VSS {40f*cspread} $ slows the summing edge, endpoint INL 0.4 ps over one sector at tt and 3.2 GHz, 3.4 ps at ff_hot and 2.4 GHz (interpolator block bench)
Cn OUTN VSS {40f*cspread}

* output comparator
NpT BT VBP BS VDD pmos_lvt l=20n nfin=16 $ eight bias units, 32 uA
NpTS BS VBP VDD VDD pmos_lvt l=20n nfin=16
NpC1 DA OUTP BT VDD pmos_lvt l=20n nfin=4 $ lvt lifts the tail, so the mirror output still reaches 0.43 V at ff_hot
NpC2 DB OUTN BT VDD pmos_lvt l=20n nfin=4
NnM1 DA DA VSS VSS nmos_slvt l=20n nfin=2 $ mirror load for a single-ended output
NnM2 DB DA VSS VSS nmos_slvt l=20n nfin=2

* CMOS output
NnI1 DC DB VSS VSS nmos_slvt l=20n nfin=2
NpI1 DC DB VDD VDD pmos_lvt l=20n nfin=1 $ weak lvt pull-up lowers the threshold into the 0.05 to 0.43 V swing of DB at ff_hot
NnI2 CKOUT DC VSS VSS nmos_slvt l=20n nfin=4 $ drives the monitor sampler clock
NpI2 CKOUT DC VDD VDD pmos_slvt l=20n nfin=4

* wire loads
Cw1 EB0 VSS {0.15f*wire}
Cw2 EB1 VSS {0.15f*wire}
Cw3 EB2 VSS {0.15f*wire}
Cw4 EB3 VSS {0.15f*wire}
Cw5 OB0 VSS {0.15f*wire}
Cw6 OB1 VSS {0.15f*wire}
Cw7 OB2 VSS {0.15f*wire}
Cw8 OB3 VSS {0.15f*wire}
Cw9 WB0 VSS {0.15f*wire}
Cw10 WB1 VSS {0.15f*wire}
Cw11 WB2 VSS {0.15f*wire}
Cw12 WB3 VSS {0.15f*wire}
Cw13 WB4 VSS {0.15f*wire}
Cw14 WB5 VSS {0.15f*wire}
Cw15 WB6 VSS {0.15f*wire}
Cw16 WB7 VSS {0.15f*wire}
Cw17 WB8 VSS {0.15f*wire}
Cw18 WB9 VSS {0.15f*wire}
Cw19 WB10 VSS {0.15f*wire}
Cw20 WB11 VSS {0.15f*wire}
Cw21 WB12 VSS {0.15f*wire}
Cw22 WB13 VSS {0.15f*wire}
Cw23 WB14 VSS {0.15f*wire}
Cw24 WB15 VSS {0.15f*wire}
Cw25 U0 VSS {0.15f*wire}
Cw26 U1 VSS {0.15f*wire}
Cw27 U2 VSS {0.15f*wire}
Cw28 U3 VSS {0.15f*wire}
Cw29 U4 VSS {0.15f*wire}
Cw30 U5 VSS {0.15f*wire}
Cw31 U6 VSS {0.15f*wire}
Cw32 U7 VSS {0.15f*wire}
Cw33 U8 VSS {0.15f*wire}
Cw34 U9 VSS {0.15f*wire}
Cw35 U10 VSS {0.15f*wire}
Cw36 U11 VSS {0.15f*wire}
Cw37 U12 VSS {0.15f*wire}
Cw38 U13 VSS {0.15f*wire}
Cw39 U14 VSS {0.15f*wire}
Cw40 U15 VSS {0.15f*wire}
Cw41 US0 VSS {0.15f*wire}
Cw42 US1 VSS {0.15f*wire}
Cw43 US2 VSS {0.15f*wire}
Cw44 US3 VSS {0.15f*wire}
Cw45 US4 VSS {0.15f*wire}
Cw46 US5 VSS {0.15f*wire}
Cw47 US6 VSS {0.15f*wire}
Cw48 US7 VSS {0.15f*wire}
Cw49 US8 VSS {0.15f*wire}
Cw50 US9 VSS {0.15f*wire}
Cw51 US10 VSS {0.15f*wire}
Cw52 US11 VSS {0.15f*wire}
Cw53 US12 VSS {0.15f*wire}
Cw54 US13 VSS {0.15f*wire}
Cw55 US14 VSS {0.15f*wire}
Cw56 US15 VSS {0.15f*wire}
Cw57 TE VSS {0.15f*wire}
Cw58 TO VSS {0.15f*wire}
Cw59 TE0 VSS {0.15f*wire}
Cw60 TE1 VSS {0.15f*wire}
Cw61 TE2 VSS {0.15f*wire}
Cw62 TE3 VSS {0.15f*wire}
Cw63 TO0 VSS {0.15f*wire}
Cw64 TO1 VSS {0.15f*wire}
Cw65 TO2 VSS {0.15f*wire}
Cw66 TO3 VSS {0.15f*wire}
Cw67 OUTP VSS {0.15f*wire}
Cw68 OUTN VSS {0.15f*wire}
Cw69 BT VSS {0.15f*wire}
Cw70 BS VSS {0.15f*wire}
Cw71 DA VSS {0.15f*wire}
Cw72 DB VSS {0.15f*wire}
Cw73 DC VSS {0.15f*wire}
Cw74 CKOUT VSS {0.15f*wire}

.ends pt_interp
