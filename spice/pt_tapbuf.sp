* pt_tapbuf tap line driver

.subckt pt_tapbuf INP INN OUTP OUTN VREG VSS

* line drivers
Nn1 OUTP INN VSS VSS nmos_slvt l=20n nfin=6 $ 6 fins: the fixed tap line load makes its delay mismatch fall as fins^-1.5, half the stage input
Np1 OUTP INN VREG VREG pmos_slvt l=20n nfin=6
Nn2 OUTN INP VSS VSS nmos_slvt l=20n nfin=6
Np2 OUTN INP VREG VREG pmos_slvt l=20n nfin=6

.ends pt_tapbuf
