Lane interpolator delay at code 0 from the line's own tap edges
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_inbuf.sp"
.include "spice/pt_bias.sp"
.include "spice/pt_reg.sp"
.include "spice/pt_stage.sp"
.include "spice/pt_tapbuf.sp"
.include "spice/pt_restore.sp"
.include "spice/pt_sampler.sp"
.include "spice/pt_interp.sp"
.include "spice/pt_line.sp"

.param fclock=2.4g edge=25p vctrl_level={vdd-0.11}
.csparam vdd_v={vdd} period={1/fclock}

* supply, bias and line supply
Vdd vdd 0 {vdd}
Xbias vbn vbp vdd 0 pt_bias
Vctrl vctrl 0 {vctrl_level}
Xreg vctrl vreg vbn vdd 0 pt_reg
Cvreg vreg 0 {0.15f*wire}

* input clock through a 50 ohm source
Vck cksrc 0 pulse(0 {vdd} 50p {edge} {edge} {0.5/fclock-edge} {1/fclock})
Rck cksrc ckin {50*rspread}
Cckin ckin 0 {0.15f*wire}
Xinbuf ckin ck ckb vdd 0 pt_inbuf

* line in band 0, with the restorer and sampler loads of pt_core on the taps the interpolator takes at code 0
Xline ck ckb 0 0 p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 ph0 nh0 ph1 nh1 ph2 nh2 ph3 nh3
+ ph4 nh4 ph5 nh5 ph6 nh6 ph7 nh7 ph8 nh8 vreg 0 pt_line
Xrestore0 p0 n0 ref ck0 vdd 0 pt_restore
Xrestore1 p1 n1 out1 outck1 vdd 0 pt_restore
Xsample0 p0 n0 vdd q0 qb0 vdd 0 pt_sampler
Xsample1 p1 n1 ck0 q1 qb1 vdd 0 pt_sampler
Cref ref 0 {0.15f*wire}
Cck0 ck0 0 {0.15f*wire}
Cout1 out1 0 {0.15f*wire}
Coutck1 outck1 0 {0.15f*wire}
Cq0 q0 0 {0.15f*wire}
Cqb0 qb0 0 {0.15f*wire}
Cq1 q1 0 {0.15f*wire}
Cqb1 qb1 0 {0.15f*wire}

* lane interpolator on code 0
* CKOUT is loaded by an inverter with the 6 + 6 gate fins of the monitor sampler's clock pin, because
* the sampler itself on CK and CKB stops the operating point from converging at ss_cold.
Vsel sel 0 {vdd}
Xinterp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nh0 nh1 nh2 nh3 nh4 nh5 nh6 nh7 sel 0 0 0 sel 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbp ckout vdd 0 pt_interp
Nmonitorn monitor ckout 0 0 nmos_slvt l=20n nfin=6
Nmonitorp monitor ckout vdd vdd pmos_slvt l=20n nfin=6
Cckout ckout 0 {0.15f*wire}
Cmonitor monitor 0 {0.15f*wire}

.options method=trap klu
.save v(p0) v(n0) v(ckout) v(vreg)
.control
let stop = 4.3*period
tran 2p $&stop 0 2p
let p0_x = v(p0) - v(n0)
let ckout_x = v(ckout) - vdd_v/2

* two rising P0 edges after the start-up, each to the next CKOUT crossing
let t_interp = 0
foreach edge 3 4
  meas tran p0_edge when p0_x=0 rise=$edge > /dev/null
  meas tran out_edge when ckout_x=0 cross=1 td=$&p0_edge > /dev/null
  let t_interp = t_interp + (out_edge - p0_edge)/2
end
let interp_ps = t_interp*1e12
meas tran vreg_v avg v(vreg) from=$&period to=$&stop > /dev/null
print interp_ps vreg_v
echo RUN_COMPLETE
.endc
.end
