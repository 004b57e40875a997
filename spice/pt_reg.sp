* pt_reg line supply follower

.subckt pt_reg VCTRL VREG VBN VDD VSS

* follower
Nf VDD VCTRL VREG VSS nmos_slvt l=20n nfin=192 $ 192 fins, twice the first cut with the line current: 1 to 2.5 uA a fin over the lock points, V_GS 0.26 V at ss_cold (kit tables, follower V_GS)

* bleeder
Nb1 VREG VBN b1 VSS nmos_lvt l=20n nfin=8 $ four bias units, 16 uA keeps the follower on with the line idle
Nb2 b1 VBN VSS VSS nmos_lvt l=20n nfin=8

* decoupling
Creg VREG VSS {1p*cspread} $ scaled with the follower, so the pole g_m/C_VREG stays above 600 MHz at the lowest lock current

* wire loads
Cw1 b1 VSS {0.15f*wire}

.ends pt_reg
