* pt_line delay line with tap buffers

.subckt pt_line CKP CKN B0 B1 P0 N0 P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7 P8 N8 PH0 NH0 PH1 NH1
+ PH2 NH2 PH3 NH3 PH4 NH4 PH5 NH5 PH6 NH6 PH7 NH7 PH8 NH8 VREG VSS

* lead-in stages
XL1 CKP CKN L1P L1N B0 B1 VREG VSS pt_stage
XL2 L1P L1N L2P L2N B0 B1 VREG VSS pt_stage

* delay stages
XD0 L2P L2N P0 N0 B0 B1 VREG VSS pt_stage
XD1 P0 N0 P1 N1 B0 B1 VREG VSS pt_stage
XD2 P1 N1 P2 N2 B0 B1 VREG VSS pt_stage
XD3 P2 N2 P3 N3 B0 B1 VREG VSS pt_stage
XD4 P3 N3 P4 N4 B0 B1 VREG VSS pt_stage
XD5 P4 N4 P5 N5 B0 B1 VREG VSS pt_stage
XD6 P5 N5 P6 N6 B0 B1 VREG VSS pt_stage
XD7 P6 N6 P7 N7 B0 B1 VREG VSS pt_stage
XD8 P7 N7 P8 N8 B0 B1 VREG VSS pt_stage
XD9 P8 N8 D9P D9N B0 B1 VREG VSS pt_stage

* tap buffers
XT0 P0 N0 PH0 NH0 VREG VSS pt_tapbuf
XT1 P1 N1 PH1 NH1 VREG VSS pt_tapbuf
XT2 P2 N2 PH2 NH2 VREG VSS pt_tapbuf
XT3 P3 N3 PH3 NH3 VREG VSS pt_tapbuf
XT4 P4 N4 PH4 NH4 VREG VSS pt_tapbuf
XT5 P5 N5 PH5 NH5 VREG VSS pt_tapbuf
XT6 P6 N6 PH6 NH6 VREG VSS pt_tapbuf
XT7 P7 N7 PH7 NH7 VREG VSS pt_tapbuf
XT8 P8 N8 PH8 NH8 VREG VSS pt_tapbuf

* tap lines
CPH0 PH0 VSS {1f*wire}
CNH0 NH0 VSS {1f*wire}
CPH1 PH1 VSS {1f*wire}
CNH1 NH1 VSS {1f*wire}
CPH2 PH2 VSS {1f*wire}
CNH2 NH2 VSS {1f*wire}
CPH3 PH3 VSS {1f*wire}
CNH3 NH3 VSS {1f*wire}
CPH4 PH4 VSS {1f*wire}
CNH4 NH4 VSS {1f*wire}
CPH5 PH5 VSS {1f*wire}
CNH5 NH5 VSS {1f*wire}
CPH6 PH6 VSS {1f*wire}
CNH6 NH6 VSS {1f*wire}
CPH7 PH7 VSS {1f*wire}
CNH7 NH7 VSS {1f*wire}
CPH8 PH8 VSS {1f*wire}
CNH8 NH8 VSS {1f*wire}

.ends pt_line
