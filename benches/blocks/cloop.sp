pt_cp loop capacitance, preset level and settling, pt_pfd arming window
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_bias.sp"
.include "spice/pt_cp.sp"
.include "spice/pt_pfd.sp"
.include "spice/pt_reg.sp"

.param vstart={vdd-0.26} edge=20p pump_on=1 preset_on=0 arm_on=0 trial=300p step=1p
.csparam vdd_v={vdd} trial_s={trial} step_s={step}

* supply and bias
Vdd vdd 0 {vdd}
Xbias vbn vbp vdd 0 pt_bias

* INC held for 1 ns, then DEC for 1 ns, unless pump_on is cleared
Vinc inc 0 pwl(0 0 100p 0 {100p+edge} {vdd*pump_on} 1100p {vdd*pump_on} {1100p+edge} 0)
Vincb incb 0 pwl(0 {vdd} 100p {vdd} {100p+edge} {vdd*(1-pump_on)} 1100p {vdd*(1-pump_on)} {1100p+edge} {vdd})
Vdec dec 0 pwl(0 0 1300p 0 {1300p+edge} {vdd*pump_on} 2300p {vdd*pump_on} {2300p+edge} 0)
Vdecb decb 0 pwl(0 {vdd} 1300p {vdd} {1300p+edge} {vdd*(1-pump_on)} 2300p {vdd*(1-pump_on)} {2300p+edge} {vdd})
Vpreset preset 0 {vdd*preset_on}
Vicp0 icp0 0 0
Vicp1 icp1 0 {vdd}
Xcp inc incb dec decb preset icp0 icp1 vbn vbp vctrl vdd 0 pt_cp

* regulator follower as the VCTRL load
Xreg vctrl vreg vbn vdd 0 pt_reg
Cvreg vreg 0 {0.15f*wire}
Cvbn vbn 0 {0.15f*wire}
Cvbp vbp 0 {0.15f*wire}
Cvctrl vctrl 0 {0.15f*wire}

* two-inverter clock driver, as a restorer drives REF and FB
.subckt clock_drive in out vdd vss
Nn1 mid in vss vss nmos_slvt l=20n nfin=2
Np1 mid in vdd vdd pmos_slvt l=20n nfin=2
Nn2 out mid vss vss nmos_slvt l=20n nfin=4
Np2 out mid vdd vdd pmos_slvt l=20n nfin=4
Cmid mid vss {0.15f*wire}
.ends clock_drive

* arming trials, each PDEN rising, then FB, then REF one step later than in the trial before
* The clocks stay low unless arm_on is set, so the pump runs leave pt_pfd idle.
Vapden apdensrc 0 pulse(0 {vdd*arm_on} 50p {edge} {edge} {trial-50p-2*edge} {trial})
Rapden apdensrc apden {50*rspread}
Vafb afbsrc 0 pulse(0 {vdd*arm_on} 150p {edge} {edge} 60p {trial})
Rafb afbsrc afbin {50*rspread}
Xafbdrive afbin afb vdd 0 clock_drive
Varef arefsrc 0 pulse(0 {vdd*arm_on} 150p {edge} {edge} 60p {trial+step})
Raref arefsrc arefin {50*rspread}
Xarefdrive arefin aref vdd 0 clock_drive
Xpfd aref afb apden ainc aincb adec adecb vdd 0 pt_pfd
Cainc ainc 0 {0.15f*wire}
Caincb aincb 0 {0.15f*wire}
Cadec adec 0 {0.15f*wire}
Cadecb adecb 0 {0.15f*wire}

.ic v(vctrl)={vstart}
.options method=trap
.control
tran 1p 2.4n 0 5p

* VCTRL slope with the source current, then the sink current, at ICP code 2
* The windows are 0.3 ns so that a capacitor a decade small still stays off the rails.
meas tran up_from find v(vctrl) at=0.3n > /dev/null
meas tran up_to find v(vctrl) at=0.6n > /dev/null
meas tran dn_from find v(vctrl) at=1.5n > /dev/null
meas tran dn_to find v(vctrl) at=1.8n > /dev/null
let up_slope_mv_per_ns = (up_to - up_from)*1e3/0.3
let up_vctrl_v = (up_to + up_from)/2
let dn_slope_mv_per_ns = (dn_from - dn_to)*1e3/0.3
let dn_vctrl_v = (dn_to + dn_from)/2
print up_slope_mv_per_ns up_vctrl_v dn_slope_mv_per_ns dn_vctrl_v

* level that PRESET holds with the pump idle
alterparam pump_on=0
alterparam preset_on=1
reset
op
let preset_vctrl_v = v(vctrl)
print preset_vctrl_v
set level = $&preset_vctrl_v

* PRESET from 0 V, as at power-up, then from VDD
alterparam vstart=0
reset
tran 2p 5n 0 20p
let first = $level*(1 - exp(-1))
let second = $level*(1 - exp(-2))
meas tran rise_first when v(vctrl)=$&first rise=1 > /dev/null
meas tran rise_second when v(vctrl)=$&second rise=1 > /dev/null
let preset_rise_ns = rise_first*1e9
let preset_rise_second_ns = rise_second*1e9
print preset_rise_ns preset_rise_second_ns

alterparam vstart=$&vdd_v
reset
tran 2p 5n 0 20p
let first = $level + (vdd_v - $level)*exp(-1)
let second = $level + (vdd_v - $level)*exp(-2)
meas tran fall_first when v(vctrl)=$&first fall=1 > /dev/null
meas tran fall_second when v(vctrl)=$&second fall=1 > /dev/null
let preset_fall_ns = fall_first*1e9
let preset_fall_second_ns = fall_second*1e9
print preset_fall_ns preset_fall_second_ns

* arming trials, REF taken when the REF flop's output falls before the trial ends
alterparam preset_on=0
alterparam arm_on=1
reset
set trials = 10
let stop = $trials*trial_s + 150p
tran 1p $&stop 0 5p
let half = vdd_v/2
let k = 0
while k < $trials
  let t_begin = k*trial_s + 100p
  let t_end = (k + 1)*trial_s - 30p
  meas tran fb_edge when v(afb)=$&half rise=1 td=$&t_begin > /dev/null
  meas tran ref_edge when v(aref)=$&half rise=1 td=$&t_begin > /dev/null
  meas tran ref_low min v(xpfd.incqb) from=$&ref_edge to=$&t_end > /dev/null
  let arm_delta_ps = (ref_edge - fb_edge)*1e12
  let arm_taken = ref_low lt half
  echo arm{$&k}_delta_ps = $&arm_delta_ps
  echo arm{$&k}_taken = $&arm_taken
  let k = k + 1
end
echo RUN_COMPLETE
.endc
.end
