* pt_bias reference with start-up

.subckt pt_bias VBN VBP VDD VSS

* core mirror
Np1 a pg p1 VDD pmos_lvt l=20n nfin=4 $ stacked like Np3 to cut the mirror error from channel-length modulation
Np1s p1 pg VDD VDD pmos_lvt l=20n nfin=4
Np2 pg pg p2 VDD pmos_lvt l=20n nfin=4
Np2s p2 pg VDD VDD pmos_lvt l=20n nfin=4

* threshold reference, I = V_GS(Nr1) / Rref
Nr1 a x VSS VSS nmos_lvt l=20n nfin=4 $ 1 uA a fin: V_GS moves with the corner as rspread does, so the current stays flat
Nf1 pg a x VSS nmos_slvt l=20n nfin=8 $ 8 slvt fins in weak inversion to keep node a low
Rref x VSS {65k*rspread} $ 0.26 V at tt over 4 uA

* start-up
Nsi1 s x s1 VDD pmos_rvt l=20n nfin=1 $ weak rvt stack sets the sense threshold below V_GS of Nr1
Nsi2 s1 x s2 VDD pmos_rvt l=20n nfin=1
Nsi3 s2 x VDD VDD pmos_rvt l=20n nfin=1
Nsi4 s x VSS VSS nmos_slvt l=20n nfin=2
Nsk pg s x VSS nmos_lvt l=20n nfin=1 $ feeds Rref so that Nr1 turns on, lvt to leak little once s is low

* VBN diode
Np3 VBN pg p3 VDD pmos_lvt l=20n nfin=8 $ twice Np2, 8 uA into two unit stacks
Np3s p3 pg VDD VDD pmos_lvt l=20n nfin=8
Nd1 VBN VBN d1 VSS nmos_lvt l=20n nfin=4 $ two units (nfin=2k, k=2)
Nd2 d1 VBN VSS VSS nmos_lvt l=20n nfin=4

* VBP diode
Nm1 VBP VBN m1 VSS nmos_lvt l=20n nfin=4 $ two units at VBN, 8 uA
Nm2 m1 VBN VSS VSS nmos_lvt l=20n nfin=4
Nu1 VBP VBP u1 VDD pmos_lvt l=20n nfin=4 $ two PMOS units
Nu2 u1 VBP VDD VDD pmos_lvt l=20n nfin=4

* bias decoupling
Cbn VBN VSS {50f*cspread} $ holds VBN against kickback from the pump and line sinks
Cbp VBP VDD {50f*cspread}

* wire loads
Cw1 a VSS {0.15f*wire}
Cw2 pg VSS {0.15f*wire}
Cw3 x VSS {0.15f*wire}
Cw4 s VSS {0.15f*wire}
Cw5 VBN VSS {0.15f*wire}
Cw6 VBP VSS {0.15f*wire}
Cw7 p1 VSS {0.15f*wire}
Cw8 d1 VSS {0.15f*wire}
Cw9 m1 VSS {0.15f*wire}
Cw10 u1 VSS {0.15f*wire}
Cw11 s1 VSS {0.15f*wire}
Cw12 s2 VSS {0.15f*wire}
Cw13 p2 VSS {0.15f*wire}
Cw14 p3 VSS {0.15f*wire}

.ends pt_bias
