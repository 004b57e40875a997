Tap timing: restorer and sampler decision t_r, and interpolator delay at code 0
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_inbuf.sp"
.include "spice/pt_bias.sp"
.include "spice/pt_reg.sp"
.include "spice/pt_stage.sp"
.include "spice/pt_tapbuf.sp"
.include "spice/pt_restore.sp"
.include "spice/pt_sampler.sp"
.include "spice/pt_pfd.sp"
.include "spice/pt_interp.sp"

.param fclock=2.4g edge=25p vctrl_level={vdd-0.16}
.csparam vdd_v={vdd} period={1/fclock}

* supply, bias and line supply
Vdd vdd 0 {vdd}
Xbias vbn vbp vdd 0 pt_bias
Vctrl vctrl 0 {vctrl_level}
Xreg vctrl vreg vbn vdd 0 pt_reg

* input clock through a 50 ohm source
Vck cksrc 0 pulse(0 {vdd} 50p {edge} {edge} {0.5/fclock-edge} {1/fclock})
Rck cksrc ckin {50*rspread}
Cckin ckin 0 {0.15f*wire}
Xinbuf ckin ck ckb vdd 0 pt_inbuf

* head of the line in band 0, every tap with the loads it has in pt_core
Xl1 ck ckb l1p l1n 0 0 vreg 0 pt_stage
Xl2 l1p l1n l2p l2n 0 0 vreg 0 pt_stage
Xd0 l2p l2n p0 n0 0 0 vreg 0 pt_stage
Xd1 p0 n0 p1 n1 0 0 vreg 0 pt_stage
Xd2 p1 n1 p2 n2 0 0 vreg 0 pt_stage
Xd3 p2 n2 p3 n3 0 0 vreg 0 pt_stage
Xd4 p3 n3 p4 n4 0 0 vreg 0 pt_stage
Xt0 p0 n0 ph0 nh0 vreg 0 pt_tapbuf
Xt1 p1 n1 ph1 nh1 vreg 0 pt_tapbuf
Xt2 p2 n2 ph2 nh2 vreg 0 pt_tapbuf
Xt3 p3 n3 ph3 nh3 vreg 0 pt_tapbuf
Cph0 ph0 0 {1f*wire}
Cnh0 nh0 0 {1f*wire}
Cph1 ph1 0 {1f*wire}
Cnh1 nh1 0 {1f*wire}
Cph2 ph2 0 {1f*wire}
Cnh2 nh2 0 {1f*wire}
Cph3 ph3 0 {1f*wire}
Cnh3 nh3 0 {1f*wire}

* reference restorer with its phase detector load, and the harmonic sampler on P2
Xrestore0 p0 n0 ref ck0 vdd 0 pt_restore
Xrestore1 p1 n1 out1 outck1 vdd 0 pt_restore
Xrestore2 p2 n2 out2 outck2 vdd 0 pt_restore
Xrestore3 p3 n3 out3 outck3 vdd 0 pt_restore
Xpfd ref 0 vdd inc incb dec decb vdd 0 pt_pfd
Xsample2 p2 n2 ck0 hl0 hlb0 vdd 0 pt_sampler
Xsample1 p1 n1 ck0 q1 qb1 vdd 0 pt_sampler
Xsample3 p3 n3 ck0 q3 qb3 vdd 0 pt_sampler
Xsample0 p0 n0 vdd q0 qb0 vdd 0 pt_sampler
Cw1 ref 0 {0.15f*wire}
Cw2 ck0 0 {0.15f*wire}
Cw3 hl0 0 {0.15f*wire}
Cw4 hlb0 0 {0.15f*wire}

* lane interpolator on code 0, taps 4 to 7 idle
Vsel vsel 0 {vdd}
Xinterp ph0 ph1 ph2 ph3 0 0 0 0 nh0 nh1 nh2 nh3 vreg vreg vreg vreg vsel 0 0 0 vsel 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbp ckout vdd 0 pt_interp
Xmonitor ck ckb ckout mon monb vdd 0 pt_sampler
Cw5 ckout 0 {0.15f*wire}

.options method=trap
.control
let stop = 5.2*period
tran 1p $&stop 0 1p
let half = vdd_v/2
let p0_x = v(p0) - v(n0)

* The sampler's output latch holds a steady decision, so its decision is timed where OPB or ONB falls.
let either = (v(xsample2.opb) + v(xsample2.onb) - abs(v(xsample2.opb) - v(xsample2.onb)))/2

* two rising P0 edges after the start-up
let t_r = 0
let t_interp = 0
foreach edge 3 4
  meas tran p0_edge when p0_x=0 rise=$edge > /dev/null
  meas tran decision when either=$&half fall=1 td=$&p0_edge > /dev/null
  meas tran out_edge when v(ckout)=$&half cross=1 td=$&p0_edge > /dev/null
  let t_r = t_r + (decision - p0_edge)/2
  let t_interp = t_interp + (out_edge - p0_edge)/2
end
let t_r_ps = t_r*1e12
let interp_ps = t_interp*1e12
meas tran vreg_v avg v(vreg) from=$&period to=$&stop > /dev/null
print t_r_ps interp_ps vreg_v
echo RUN_COMPLETE
.endc
.end
