* PMOS-input sampler

.subckt pt_sampler INP INN CLK Q QB VDD VSS

* StrongARM, evaluates while CLK is low
Ntail S CLK VDD VDD pmos_slvt l=20n nfin=8  $ 8 fins: 17 ps CLK to Q at 100 mV, tt
Ninp DP INP S VDD pmos_slvt l=20n nfin=6  $ 6 fins: first cut, the rail comparator needs about 16 for offset
Ninn DN INN S VDD pmos_slvt l=20n nfin=6  $ matches Ninp
Nxp OP ON DP VDD pmos_slvt l=20n nfin=4  $ regeneration, 4 fins
Nxn ON OP DN VDD pmos_slvt l=20n nfin=4  $ matches Nxp
Nlp OP ON VSS VSS nmos_slvt l=20n nfin=2  $ holds the losing side low
Nln ON OP VSS VSS nmos_slvt l=20n nfin=2  $ matches Nlp

* Reset while CLK is high
Nrp OP CLK VSS VSS nmos_slvt l=20n nfin=2  $ clears OP within the shortest high phase
Nrn ON CLK VSS VSS nmos_slvt l=20n nfin=2  $ matches Nrp
Nrdp DP CLK VSS VSS nmos_slvt l=20n nfin=1  $ 1 fin is enough for the small DP node
Nrdn DN CLK VSS VSS nmos_slvt l=20n nfin=1  $ matches Nrdp

* Output inverters
* The latch is driven through inverters because a direct load on OP and ON left a 1 mV memory of the last decision.
Nip1 OPB OP VDD VDD pmos_slvt l=20n nfin=2  $ 2 fins: about 10 ps of the 17 ps decision
Nin1 OPB OP VSS VSS nmos_slvt l=20n nfin=2  $ falling OPB is the timed edge
Nip2 ONB ON VDD VDD pmos_slvt l=20n nfin=2  $ matches Nip1
Nin2 ONB ON VSS VSS nmos_slvt l=20n nfin=2  $ matches Nin1

* NAND latch, set by ONB low
Nq1 Q ONB VDD VDD pmos_slvt l=20n nfin=2  $ 2 fins: drives one logic input
Nq2 Q QB VDD VDD pmos_slvt l=20n nfin=2  $ hold
Nq3 Q ONB Q1 VSS nmos_slvt l=20n nfin=2  $ stack of two, 2 fins each
Nq4 Q1 QB VSS VSS nmos_slvt l=20n nfin=2  $ matches Nq3
Nb1 QB OPB VDD VDD pmos_slvt l=20n nfin=2  $ matches Nq1
Nb2 QB Q VDD VDD pmos_slvt l=20n nfin=2  $ matches Nq2
Nb3 QB OPB B1 VSS nmos_slvt l=20n nfin=2  $ matches Nq3
Nb4 B1 Q VSS VSS nmos_slvt l=20n nfin=2  $ matches Nq4

* Wire loads
CS S VSS '0.15f*wire'
CDP DP VSS '0.15f*wire'
CDN DN VSS '0.15f*wire'
COP OP VSS '0.15f*wire'
CON ON VSS '0.15f*wire'
COPB OPB VSS '0.15f*wire'
CONB ONB VSS '0.15f*wire'
CQ1 Q1 VSS '0.15f*wire'
CB1 B1 VSS '0.15f*wire'
CQ Q VSS '0.15f*wire'
CQB QB VSS '0.15f*wire'

.ends pt_sampler
