* pt_core regulator, line and tap loads

.subckt pt_core CKP CKN B0 B1 VCTRL VBN REF FB HL0 HL1 HL2 PH0 NH0 PH1 NH1 PH2 NH2 PH3 NH3 PH4 NH4
+ PH5 NH5 PH6 NH6 PH7 NH7 PH8 NH8 VREG VDD VSS

* regulator
Xreg VCTRL VREG VBN VDD VSS pt_reg

* line
Xline CKP CKN B0 B1 P0 N0 P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7 P8 N8 PH0 NH0 PH1 NH1 PH2 NH2
+ PH3 NH3 PH4 NH4 PH5 NH5 PH6 NH6 PH7 NH7 PH8 NH8 VREG VSS pt_line

* reference and feedback restorers
Xrestore0 P0 N0 REF CK0 VDD VSS pt_restore
Xrestore8 P8 N8 FB CK8 VDD VSS pt_restore

* dummy restorers
Xrestore1 P1 N1 OUT1 OUTCK1 VDD VSS pt_restore
Xrestore2 P2 N2 OUT2 OUTCK2 VDD VSS pt_restore
Xrestore3 P3 N3 OUT3 OUTCK3 VDD VSS pt_restore
Xrestore4 P4 N4 OUT4 OUTCK4 VDD VSS pt_restore
Xrestore5 P5 N5 OUT5 OUTCK5 VDD VSS pt_restore
Xrestore6 P6 N6 OUT6 OUTCK6 VDD VSS pt_restore
Xrestore7 P7 N7 OUT7 OUTCK7 VDD VSS pt_restore

* harmonic samplers
Xsample2 P2 N2 CK0 HL0 HLB0 VDD VSS pt_sampler
Xsample4 P4 N4 CK0 HL1 HLB1 VDD VSS pt_sampler
Xsample6 P6 N6 CK0 HL2 HLB2 VDD VSS pt_sampler

* dummy samplers matching the feedback clock load
Xsample1 P1 N1 CK8 Q1 QB1 VDD VSS pt_sampler
Xsample3 P3 N3 CK8 Q3 QB3 VDD VSS pt_sampler
Xsample5 P5 N5 CK8 Q5 QB5 VDD VSS pt_sampler

* dummy samplers held in reset
Xsample0 P0 N0 VDD Q0 QB0 VDD VSS pt_sampler
Xsample7 P7 N7 VDD Q7 QB7 VDD VSS pt_sampler
Xsample8 P8 N8 VDD Q8 QB8 VDD VSS pt_sampler

* wire loads
Cw1 CK0 VSS {0.15f*wire}
Cw2 CK8 VSS {0.15f*wire}
Cw3 OUT1 VSS {0.15f*wire}
Cw4 OUT2 VSS {0.15f*wire}
Cw5 OUT3 VSS {0.15f*wire}
Cw6 OUT4 VSS {0.15f*wire}
Cw7 OUT5 VSS {0.15f*wire}
Cw8 OUT6 VSS {0.15f*wire}
Cw9 OUT7 VSS {0.15f*wire}
Cw10 OUTCK1 VSS {0.15f*wire}
Cw11 OUTCK2 VSS {0.15f*wire}
Cw12 OUTCK3 VSS {0.15f*wire}
Cw13 OUTCK4 VSS {0.15f*wire}
Cw14 OUTCK5 VSS {0.15f*wire}
Cw15 OUTCK6 VSS {0.15f*wire}
Cw16 OUTCK7 VSS {0.15f*wire}
Cw17 HLB0 VSS {0.15f*wire}
Cw18 HLB1 VSS {0.15f*wire}
Cw19 HLB2 VSS {0.15f*wire}
Cw20 Q0 VSS {0.15f*wire}
Cw21 Q1 VSS {0.15f*wire}
Cw22 Q3 VSS {0.15f*wire}
Cw23 Q5 VSS {0.15f*wire}
Cw24 Q7 VSS {0.15f*wire}
Cw25 Q8 VSS {0.15f*wire}
Cw26 QB0 VSS {0.15f*wire}
Cw27 QB1 VSS {0.15f*wire}
Cw28 QB3 VSS {0.15f*wire}
Cw29 QB5 VSS {0.15f*wire}
Cw30 QB7 VSS {0.15f*wire}
Cw31 QB8 VSS {0.15f*wire}

.ends pt_core
