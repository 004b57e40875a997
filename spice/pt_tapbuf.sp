* pt_tapbuf tap line driver

.subckt pt_tapbuf INP INN OUTP OUTN VREG VSS

* line drivers
Nn1 OUTP INN VSS VSS nmos_slvt l=20n nfin=3 $ 3 fins: half the stage input load, edge spread over the interpolator
Np1 OUTP INN VREG VREG pmos_slvt l=20n nfin=3
Nn2 OUTN INP VSS VSS nmos_slvt l=20n nfin=3
Np2 OUTN INP VREG VREG pmos_slvt l=20n nfin=3

.ends pt_tapbuf
