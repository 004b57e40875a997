* Tap restorer

.subckt pt_restore INP INN OUT OUTCK VDD VSS

* Input pair with mirror load
Ntail S VSS VDD VDD pmos_lvt l=20n nfin=1  $ 1 fin: about 20 uA, half the first cut; P0 to sampler clock 32 ps at ss_cold and 26 ps at ff_hot
Ninp A INP S VDD pmos_slvt l=20n nfin=8  $ 8 fins: the input offset moved the wrap spacing by up to 10 ps with 4
Ninn X INN S VDD pmos_slvt l=20n nfin=8  $ matches Ninp
Nmd A A VSS VSS nmos_slvt l=20n nfin=4  $ 4 fins for matching; with 1 fin X stayed at 0.25 V at ff_hot and VREG 0.25 V
Nmo X A VSS VSS nmos_slvt l=20n nfin=4  $ matches Nmd

* Edge to the phase detector
Ni1n Y X VSS VSS nmos_slvt l=20n nfin=2  $ trip point near 0.25 V because X tops out near 0.5 V
Ni1p Y X VDD VDD pmos_lvt l=20n nfin=1  $ lvt: less crowbar current while X sits at 0.5 V
Ni2n OUT Y VSS VSS nmos_slvt l=20n nfin=2  $ drives one flip-flop clock pin
Ni2p OUT Y VDD VDD pmos_slvt l=20n nfin=2  $ rising OUT is the timed edge

* Sampler clock buffer
Ni3n OUTCK X VSS VSS nmos_slvt l=20n nfin=4  $ 4 fins: OUTCK falls about 1 ps after OUT at tt with three clock pins
Ni3p OUTCK X VDD VDD pmos_lvt l=20n nfin=2  $ reset edge only, lvt for the same crowbar reason as Ni1p

* Wire loads
CS S VSS '0.15f*wire'
CA A VSS '0.15f*wire'
CX X VSS '0.15f*wire'
CY Y VSS '0.15f*wire'
COUT OUT VSS '0.15f*wire'
COUTCK OUTCK VSS '0.15f*wire'

.ends pt_restore
