pt_cp currents against VCTRL at every ICP code
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_bias.sp"
.include "spice/pt_cp.sp"
.include "spice/pt_reg.sp"

.param vh={vdd-0.06} vl={vdd-0.39}
.csparam vdd_v={vdd} vh_v={vh} vl_v={vl}

* supply and bias
Vdd vdd 0 {vdd}
Xbias vbn vbp vdd 0 pt_bias

* pump switches and code, held static
Vinc inc 0 0
Vincb incb 0 {vdd}
Vdec dec 0 0
Vdecb decb 0 {vdd}
Vpreset preset 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Xcp inc incb dec decb preset icp0 icp1 vbn vbp vctrl vdd 0 pt_cp

* regulator follower as the VCTRL load
Xreg vctrl vreg vbn vdd 0 pt_reg
Cvreg vreg 0 {0.15f*wire}
Cvbn vbn 0 {0.15f*wire}
Cvbp vbp 0 {0.15f*wire}

* VCTRL forced for the measurement
Vc vctrl 0 0.5

* Go straight to gmin stepping, because plain Newton ran its 1000 iterations and failed at the start of every sweep
.options itl1=1000 itl6=100 noopiter
.control
let zero = 0
let high = vdd_v

* leakage with the pump idle and PRESET low
dc vc $&vl_v $&vh_v 0.01
let step = 0
while step < length(v(vctrl))
  let vctrl_now = v(vctrl)[step]
  let leak_na = i(vc)[step]*1e9
  echo idle_step{$&step}_vctrl_v = $&vctrl_now
  echo idle_step{$&step}_leak_na = $&leak_na
  let step = step + 1
end

foreach code 0 1 2 3
  * set the ICP code
  if $code = 1
    alter vicp0 dc = $&high
  end
  if $code = 2
    alter vicp0 dc = $&zero
    alter vicp1 dc = $&high
  end
  if $code = 3
    alter vicp0 dc = $&high
  end

  * source current with INC held
  alter vinc dc = $&high
  alter vincb dc = $&zero
  dc vc $&vl_v $&vh_v 0.01
  let step = 0
  while step < length(v(vctrl))
    let vctrl_now = v(vctrl)[step]
    let up_ua = i(vc)[step]*1e6
    echo icp{$code}_step{$&step}_vctrl_v = $&vctrl_now
    echo icp{$code}_step{$&step}_up_current_ua = $&up_ua
    let step = step + 1
  end
  alter vinc dc = $&zero
  alter vincb dc = $&high

  * sink current with DEC held
  alter vdec dc = $&high
  alter vdecb dc = $&zero
  dc vc $&vl_v $&vh_v 0.01
  let step = 0
  while step < length(v(vctrl))
    let dn_ua = -i(vc)[step]*1e6
    echo icp{$code}_step{$&step}_dn_current_ua = $&dn_ua
    let step = step + 1
  end
  alter vdec dc = $&zero
  alter vdecb dc = $&high
end
echo RUN_COMPLETE
.endc
.end
