* cells for the spacing netlist tests

.subckt top A B VDD VSS
* devices
Na A B VSS VSS nmos_slvt l=20n nfin=4 $ four fins
Nb A B VDD VDD pmos_slvt
+ l=20n nfin=1
Xkid A B VDD VSS kid
Xfixed A B fixed
.subckt kid P Q VDD VSS
Nk P Q VSS VSS nmos_slvt l=20n nfin=2
.ends kid
Cw A VSS {0.15f*wire}
.ends top

.subckt fixed P Q
Nf P Q 0 0 nmos_slvt l=20n nfin=8
.ends fixed
