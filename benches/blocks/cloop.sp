pt_cp loop capacitance, preset level and preset settling
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_bias.sp"
.include "spice/pt_cp.sp"
.include "spice/pt_reg.sp"

.param vstart={vdd-0.26} edge=20p pump_on=1 preset_on=0
.csparam vdd_v={vdd}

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
tran 2p 8n 0 20p
let first = $level*(1 - exp(-1))
let second = $level*(1 - exp(-2))
meas tran rise_first when v(vctrl)=$&first rise=1 > /dev/null
meas tran rise_second when v(vctrl)=$&second rise=1 > /dev/null
let preset_rise_ns = rise_first*1e9
let preset_rise_second_ns = rise_second*1e9
print preset_rise_ns preset_rise_second_ns

alterparam vstart=$&vdd_v
reset
tran 2p 8n 0 20p
let first = $level + (vdd_v - $level)*exp(-1)
let second = $level + (vdd_v - $level)*exp(-2)
meas tran fall_first when v(vctrl)=$&first fall=1 > /dev/null
meas tran fall_second when v(vctrl)=$&second fall=1 > /dev/null
let preset_fall_ns = fall_first*1e9
let preset_fall_second_ns = fall_second*1e9
print preset_fall_ns preset_fall_second_ns

echo RUN_COMPLETE
.endc
.end
