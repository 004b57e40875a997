pt_cp loop capacitance and preset level
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_bias.sp"
.include "spice/pt_cp.sp"
.include "spice/pt_reg.sp"

.param vstart={vdd-0.26} edge=20p preset_on=0

* supply and bias
Vdd vdd 0 {vdd}
Xbias vbn vbp vdd 0 pt_bias

* INC held for 1 ns, then DEC for 1 ns
Vinc inc 0 pwl(0 0 100p 0 {100p+edge} {vdd} 1100p {vdd} {1100p+edge} 0)
Vincb incb 0 pwl(0 {vdd} 100p {vdd} {100p+edge} 0 1100p 0 {1100p+edge} {vdd})
Vdec dec 0 pwl(0 0 1300p 0 {1300p+edge} {vdd} 2300p {vdd} {2300p+edge} 0)
Vdecb decb 0 pwl(0 {vdd} 1300p {vdd} {1300p+edge} 0 2300p 0 {2300p+edge} {vdd})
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

.ic v(vctrl)={vstart}
.options method=trap
.control
tran 1p 2.4n 0 1p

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
alterparam preset_on=1
reset
op
let preset_vctrl_v = v(vctrl)
print preset_vctrl_v
echo RUN_COMPLETE
.endc
.end
