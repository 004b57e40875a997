* pt_pfd phase detector

.subckt pt_pfd REF FB PDEN INC INCB DEC DECB VDD VSS

* TSPC flop with reset, QB falls on a rising CK edge when D is high
.subckt pt_pfd_flop CK D RST QB VDD VSS
Nf1 f1 D VDD VDD pmos_slvt l=20n nfin=2 $ kit INVx1 drive, enough for 2 fin gates
Nf2 x CK f1 VDD pmos_slvt l=20n nfin=2
Nf3 x D VSS VSS nmos_slvt l=20n nfin=2
Nf4 f4 CK VDD VDD pmos_slvt l=20n nfin=2
Nf5 y RST f4 VDD pmos_slvt l=20n nfin=2 $ cuts the precharge while RST is high
Nf6 y x f6 VSS nmos_slvt l=20n nfin=2
Nf7 f6 CK VSS VSS nmos_slvt l=20n nfin=2
Nf8 y RST VSS VSS nmos_slvt l=20n nfin=3 $ reset pulls y low, which raises QB in one stage
Nf9 QB y VDD VDD pmos_slvt l=20n nfin=3 $ 3 fins: QB rises within one gate delay of reset
Nf10 QB CK f10 VSS nmos_slvt l=20n nfin=3
Nf11 f10 y VSS VSS nmos_slvt l=20n nfin=3
Cw1 f1 VSS {0.15f*wire}
Cw2 x VSS {0.15f*wire}
Cw3 f4 VSS {0.15f*wire}
Cw4 y VSS {0.15f*wire}
Cw5 f6 VSS {0.15f*wire}
Cw6 f10 VSS {0.15f*wire}
Cw7 QB VSS {0.15f*wire}
.ends pt_pfd_flop

* pump driver, OUTB one stage behind OUT, with a latch to pull the crossings together
.subckt pt_pfd_drive QB OUT OUTB VDD VSS
Nd1 OUT QB VDD VDD pmos_slvt l=20n nfin=6 $ 6 fins drive 38 switch fins in the pump
Nd2 OUT QB VSS VSS nmos_slvt l=20n nfin=6
Nd3 m QB VDD VDD pmos_slvt l=20n nfin=2
Nd4 m QB VSS VSS nmos_slvt l=20n nfin=2
Nd5 OUTB m VDD VDD pmos_slvt l=20n nfin=6
Nd6 OUTB m VSS VSS nmos_slvt l=20n nfin=6
Nd7 OUTB OUT VDD VDD pmos_slvt l=20n nfin=1 $ weak cross-coupled pair aligns OUT and OUTB
Nd8 OUTB OUT VSS VSS nmos_slvt l=20n nfin=1
Nd9 OUT OUTB VDD VDD pmos_slvt l=20n nfin=1
Nd10 OUT OUTB VSS VSS nmos_slvt l=20n nfin=1
Cw1 m VSS {0.15f*wire}
Cw2 OUT VSS {0.15f*wire}
Cw3 OUTB VSS {0.15f*wire}
.ends pt_pfd_drive

* arming flag on FB, cleared while PDEN is low
Npi1 pdenb PDEN VDD VDD pmos_slvt l=20n nfin=1 $ static control, minimum size
Npi2 pdenb PDEN VSS VSS nmos_slvt l=20n nfin=1
Xarm FB PDEN pdenb armb VDD VSS pt_pfd_flop
Nai1 armed armb VDD VDD pmos_slvt l=20n nfin=2 $ drives the 2-fin data gates of the REF flop
Nai2 armed armb VSS VSS nmos_slvt l=20n nfin=2

* phase flops
Xref REF armed rst incqb VDD VSS pt_pfd_flop
Xrefd REF VSS VSS refdqb VDD VSS pt_pfd_flop $ dummy, so REF carries the same two flop loads as FB
Xfb FB PDEN rst decqb VDD VSS pt_pfd_flop

* pump drivers
Xdi incqb INC INCB VDD VSS pt_pfd_drive
Xdd decqb DEC DECB VDD VSS pt_pfd_drive

* reset when both are set, and while PDEN is low
Nr1 both INC VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins drive one 3-fin gate pair
Nr2 both DEC VDD VDD pmos_slvt l=20n nfin=2
Nr3 both INC r3 VSS nmos_slvt l=20n nfin=2
Nr4 r3 DEC VSS VSS nmos_slvt l=20n nfin=2
Nr5 rst both VDD VDD pmos_slvt l=20n nfin=3 $ 3 fins drive the reset gates of the two phase flops
Nr6 rst PDEN VDD VDD pmos_slvt l=20n nfin=3
Nr7 rst both r7 VSS nmos_slvt l=20n nfin=3
Nr8 r7 PDEN VSS VSS nmos_slvt l=20n nfin=3

* wire loads
Cw1 armb VSS {0.15f*wire}
Cw2 armed VSS {0.15f*wire}
Cw3 rst VSS {0.15f*wire}
Cw4 incqb VSS {0.15f*wire}
Cw5 decqb VSS {0.15f*wire}
Cw6 both VSS {0.15f*wire}
Cw7 r3 VSS {0.15f*wire}
Cw8 r7 VSS {0.15f*wire}
Cw9 refdqb VSS {0.15f*wire}
Cw10 pdenb VSS {0.15f*wire}

.ends pt_pfd
