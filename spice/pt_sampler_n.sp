* NMOS-input sampler

.subckt pt_sampler_n INP INN CLK Q QB VDD VSS

* StrongARM, evaluates while CLK is high
Ntail S CLK VSS VSS nmos_slvt l=20n nfin=6  $ 6 fins: 28 ps CLK to Q at 100 mV, tt
Ninp DP INP S VSS nmos_slvt l=20n nfin=4  $ 4 fins: first cut, the rail comparator needs about 16 for offset
Ninn DN INN S VSS nmos_slvt l=20n nfin=4  $ matches Ninp
Nxp OP ON DP VSS nmos_slvt l=20n nfin=3  $ regeneration, 3 fins
Nxn ON OP DN VSS nmos_slvt l=20n nfin=3  $ matches Nxp
Nlp OP ON VDD VDD pmos_slvt l=20n nfin=2  $ holds the losing side high
Nln ON OP VDD VDD pmos_slvt l=20n nfin=2  $ matches Nlp

* Precharge while CLK is low
Nrp OP CLK VDD VDD pmos_slvt l=20n nfin=2  $ restores OP within the shortest low phase
Nrn ON CLK VDD VDD pmos_slvt l=20n nfin=2  $ matches Nrp
Nrdp DP CLK VDD VDD pmos_slvt l=20n nfin=1  $ 1 fin is enough for the small DP node
Nrdn DN CLK VDD VDD pmos_slvt l=20n nfin=1  $ matches Nrdp

* Output inverters
* The latch is driven through inverters to keep its state off OP and ON, which would otherwise remember the last decision.
Nip1 OPB OP VDD VDD pmos_slvt l=20n nfin=2  $ rising OPB is the timed edge
Nin1 OPB OP VSS VSS nmos_slvt l=20n nfin=2  $ 2 fins
Nip2 ONB ON VDD VDD pmos_slvt l=20n nfin=2  $ matches Nip1
Nin2 ONB ON VSS VSS nmos_slvt l=20n nfin=2  $ matches Nin1

* NOR latch, set by OPB high
Nq1 Q1 ONB VDD VDD pmos_slvt l=20n nfin=3  $ 3 fins in a stack of two, the latch is not timing critical here
Nq2 Q QB Q1 VDD pmos_slvt l=20n nfin=3  $ matches Nq1
Nq3 Q ONB VSS VSS nmos_slvt l=20n nfin=2  $ 2 fins
Nq4 Q QB VSS VSS nmos_slvt l=20n nfin=2  $ hold
Nb1 B1 OPB VDD VDD pmos_slvt l=20n nfin=3  $ matches Nq1
Nb2 QB Q B1 VDD pmos_slvt l=20n nfin=3  $ matches Nq2
Nb3 QB OPB VSS VSS nmos_slvt l=20n nfin=2  $ matches Nq3
Nb4 QB Q VSS VSS nmos_slvt l=20n nfin=2  $ matches Nq4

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

.ends pt_sampler_n
