Settled line supply at a held VCTRL
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_inbuf.sp"
.include "spice/pt_bias.sp"
.include "spice/pt_reg.sp"
.include "spice/pt_stage.sp"
.include "spice/pt_tapbuf.sp"
.include "spice/pt_restore.sp"
.include "spice/pt_sampler.sp"
.include "spice/pt_line.sp"
.include "spice/pt_core.sp"

.param fclock=2.4g edge=25p vhold={vdd-0.15} vstart={vdd-0.45} band0=0 band1=1
.csparam vdd_v={vdd} period={1/fclock} clock_ghz={fclock/1g} vhold_v={vhold}

* supply
Vdd vdd 0 {vdd}

* input clock through a 50 ohm source
Vck cksrc 0 pulse(0 {vdd} 50p {edge} {edge} {0.5/fclock-edge} {1/fclock})
Rck cksrc ckin {50*rspread}
Cckin ckin 0 {0.15f*wire}
Xinbuf ckin ck ckb vdd 0 pt_inbuf
Xbias vbn vbp vdd 0 pt_bias

* band and held VCTRL
Vb0 b0 0 {vdd*band0}
Vb1 b1 0 {vdd*band1}
Vctrl vctrl 0 {vhold}

* regulator, line and tap loads
Xcore ck ckb b0 b1 vctrl vbn ref fb hl0 hl1 hl2 ph0 nh0 ph1 nh1 ph2 nh2 ph3 nh3 ph4 nh4 ph5 nh5 ph6 nh6
+ ph7 nh7 ph8 nh8 vreg vdd 0 pt_core
Cref ref 0 {0.15f*wire}
Cfb fb 0 {0.15f*wire}
Cvreg vreg 0 {0.15f*wire}
Cvctrl vctrl 0 {0.15f*wire}
Cck ck 0 {0.15f*wire}
Cckb ckb 0 {0.15f*wire}
Cvbn vbn 0 {0.15f*wire}
Cvbp vbp 0 {0.15f*wire}

* Start VREG below its settled level, so that the follower pulls it up. From above, only the line current
* pulls it down, and that takes many nanoseconds.
.ic v(vreg)={vstart}
* The default solver: KLU found no operating point with VREG held low at tt in band 2 (NaN after 5103 iterations
* of gmin and source stepping), so the deck ran twice there. Both solvers give the same waveform.
* Newton stops at the loop transient's tolerances.
.options method=trap reltol=1e-2 vntol=1e-4 abstol=1e-9
.save v(vreg) v(vctrl)

.control
tran 4p 3.2n 0 4p

* VREG over two whole periods, then over the next two
let late_to = 3.15n
let late_from = late_to - 2*period
let early_from = late_from - 2*period
meas tran vreg_early avg v(vreg) from=$&early_from to=$&late_from > /dev/null
meas tran vreg_late avg v(vreg) from=$&late_from to=$&late_to > /dev/null
let settle_mv = (vreg_late - vreg_early)*1e3
echo settle_clock_ghz = $&clock_ghz
echo settle_vctrl_v = $&vhold_v
echo settle_vreg_v = $&vreg_late
echo settle_drift_mv = $&settle_mv
echo RUN_COMPLETE
.endc
.end
