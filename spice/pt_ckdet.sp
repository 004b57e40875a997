* pt_ckdet missing-clock detector

.subckt pt_ckdet CK VBP CKLOSS VDD VSS

* complement of CK
Nni CKN CK VSS VSS nmos_slvt l=20n nfin=1 $ drives one reset gate only
Npi CKN CK VDD VDD pmos_slvt l=20n nfin=1

* ramp cleared while CK is high
Npa1 RA VBP SA VDD pmos_lvt l=20n nfin=2 $ one bias unit, 4 uA
Npa2 SA VBP VDD VDD pmos_lvt l=20n nfin=2
Nra RA CK VSS VSS nmos_slvt l=20n nfin=2 $ a half period of charge is at most 45 mV, two fins clear it at every corner
Cra RA VSS {20f*cspread} $ 4 uA into 20 fF trips the inverter 1.2 to 2.1 ns after the last edge over the corners (clock detector bench)

* ramp cleared while CK is low
Npb1 RB VBP SB VDD pmos_lvt l=20n nfin=2 $ as Npa1
Npb2 SB VBP VDD VDD pmos_lvt l=20n nfin=2
Nrb RB CKN VSS VSS nmos_slvt l=20n nfin=2 $ as Nra
Crb RB VSS {20f*cspread}

* threshold inverters
Nta TA RA VSS VSS nmos_slvt l=20n nfin=1
Npta TA RA VDD VDD pmos_slvt l=20n nfin=1
Ntb TB RB VSS VSS nmos_slvt l=20n nfin=1
Nptb TB RB VDD VDD pmos_slvt l=20n nfin=1

* either ramp high gives CKLOSS
Nna1 CKLOSS TA NX VSS nmos_slvt l=20n nfin=2
Nna2 NX TB VSS VSS nmos_slvt l=20n nfin=2
Npn1 CKLOSS TA VDD VDD pmos_slvt l=20n nfin=2
Npn2 CKLOSS TB VDD VDD pmos_slvt l=20n nfin=2

* wire loads
Cw1 CKN VSS {0.15f*wire}
Cw2 RA VSS {0.15f*wire}
Cw3 RB VSS {0.15f*wire}
Cw4 SA VSS {0.15f*wire}
Cw5 SB VSS {0.15f*wire}
Cw6 TA VSS {0.15f*wire}
Cw7 TB VSS {0.15f*wire}
Cw8 NX VSS {0.15f*wire}
Cw9 CKLOSS VSS {0.15f*wire}

.ends pt_ckdet
