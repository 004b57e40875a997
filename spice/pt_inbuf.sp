* pt_inbuf input clock buffer

.subckt pt_inbuf CKIN CK CKB VDD VSS

* input inverter
Nn0 N1 CKIN VSS VSS nmos_slvt l=20n nfin=2 $ light load on the 100 ohm source, drives three fins and the pass gate
Np0 N1 CKIN VDD VDD pmos_slvt l=20n nfin=2

* split into true and complement
Nna A N1 VSS VSS nmos_slvt l=20n nfin=3 $ matches the pass gate delay, CK and CKB cross within 1.5 ps at tt
Npa A N1 VDD VDD pmos_slvt l=20n nfin=3
Nnb B VDD N1 VSS nmos_slvt l=20n nfin=2 $ always-on pass gate in place of an inverter
Npb B VSS N1 VDD pmos_slvt l=20n nfin=2

* align A and B
Nnx1 B A VSS VSS nmos_slvt l=20n nfin=1 $ weak cross-couple, a third of the split stage
Npx1 B A VDD VDD pmos_slvt l=20n nfin=1
Nnx2 A B VSS VSS nmos_slvt l=20n nfin=1
Npx2 A B VDD VDD pmos_slvt l=20n nfin=1

* output drivers
Nnd1 CKB A VSS VSS nmos_slvt l=20n nfin=6 $ 7 ps 20-80 % edge into the line lead-in, divider, detector and sampler at tt
Npd1 CKB A VDD VDD pmos_slvt l=20n nfin=6
Nnd2 CK B VSS VSS nmos_slvt l=20n nfin=6
Npd2 CK B VDD VDD pmos_slvt l=20n nfin=6

* align outputs
Nnx3 CK CKB VSS VSS nmos_slvt l=20n nfin=1 $ weak cross-couple, a sixth of the drivers
Npx3 CK CKB VDD VDD pmos_slvt l=20n nfin=1
Nnx4 CKB CK VSS VSS nmos_slvt l=20n nfin=1
Npx4 CKB CK VDD VDD pmos_slvt l=20n nfin=1

* wire loads
Cw1 N1 VSS {0.15f*wire}
Cw2 A VSS {0.15f*wire}
Cw3 B VSS {0.15f*wire}
Cw4 CK VSS {0.15f*wire}
Cw5 CKB VSS {0.15f*wire}

.ends pt_inbuf
