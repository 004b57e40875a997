Edge timing of the line after an input phase step and after a VCTRL step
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

.param vhold={vdd-0.13} dv=0.004
.csparam vdd_v={vdd} vhold_v={vhold} dv_v={dv}

* supply
Vdd vdd 0 {vdd}

* 2.4 GHz input clock through a 50 ohm source, late by T/16 from its edge 6 on
Vck cksrc 0 pwl(
+ 0 0 50.00p 0 75.00p {vdd} 258.33p {vdd}
+ 283.33p 0 466.67p 0 491.67p {vdd} 675.00p {vdd}
+ 700.00p 0 883.33p 0 908.33p {vdd} 1091.67p {vdd}
+ 1116.67p 0 1300.00p 0 1325.00p {vdd} 1508.33p {vdd}
+ 1533.33p 0 1716.67p 0 1741.67p {vdd} 1925.00p {vdd}
+ 1950.00p 0 2133.33p 0 2158.33p {vdd} 2341.67p {vdd}
+ 2366.67p 0 2576.04p 0 2601.04p {vdd} 2784.38p {vdd}
+ 2809.38p 0 2992.71p 0 3017.71p {vdd} 3201.04p {vdd}
+ 3226.04p 0 3409.38p 0 3434.38p {vdd} 3617.71p {vdd}
+ 3642.71p 0 3826.04p 0 3851.04p {vdd} 4034.38p {vdd}
+ 4059.38p 0 4242.71p 0 4267.71p {vdd} 4451.04p {vdd}
+ 4476.04p 0 4659.38p 0 4684.38p {vdd} 4867.71p {vdd}
+ 4892.71p 0 5076.04p 0 5101.04p {vdd} 5284.38p {vdd}
+ 5309.38p 0 5492.71p 0 5517.71p {vdd} 5701.04p {vdd}
+ 5726.04p 0 5909.38p 0 5934.38p {vdd} 6117.71p {vdd}
+ 6142.71p 0 6326.04p 0 6351.04p {vdd} 6534.38p {vdd}
+ 6559.38p 0 6742.71p 0 6767.71p {vdd} 6951.04p {vdd}
+ 6976.04p 0 7159.38p 0 7184.38p {vdd} 7367.71p {vdd}
+ 7392.71p 0 7576.04p 0 7601.04p {vdd} 7784.38p {vdd}
+ 7809.38p 0 7992.71p 0 8017.71p {vdd} 8201.04p {vdd}
+ 8226.04p 0 8409.38p 0 8434.38p {vdd} 8617.71p {vdd}
+ 8642.71p 0)
Rck cksrc ckin {50*rspread}
Cckin ckin 0 {0.15f*wire}
Xinbuf ckin ck ckb vdd 0 pt_inbuf
Xbias vbn vbp vdd 0 pt_bias

* band 3, VCTRL held near the lock point and stepped down where the pump charge lands after P0 of edge 12
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vctrl vctrl 0 pwl(0 {vhold} 5226p {vhold} 5236p {vhold-dv})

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

.options method=trap
.save v(ckin) v(ck) v(ckb) v(vctrl) v(vreg) v(xcore.xline.l1p) v(xcore.xline.l1n) v(xcore.xline.l2p) v(xcore.xline.l2n)
.save v(xcore.p0) v(xcore.n0) v(xcore.p1) v(xcore.n1) v(xcore.p2) v(xcore.n2) v(xcore.p3) v(xcore.n3)
.save v(xcore.p4) v(xcore.n4) v(xcore.p5) v(xcore.n5) v(xcore.p6) v(xcore.n6) v(xcore.p7) v(xcore.n7)
.save v(xcore.p8) v(xcore.n8)

.control
tran 2p 8700p 0 2p
let period = 1/2.4g
let jump = period/16

* differential nodes from the input to P8
let ckin_x = v(ckin) - vdd_v/2
let ck_x = v(ck) - v(ckb)
let l1_x = v(xcore.xline.l1p) - v(xcore.xline.l1n)
let l2_x = v(xcore.xline.l2p) - v(xcore.xline.l2n)
let t0 = v(xcore.p0) - v(xcore.n0)
let t1 = v(xcore.p1) - v(xcore.n1)
let t2 = v(xcore.p2) - v(xcore.n2)
let t3 = v(xcore.p3) - v(xcore.n3)
let t4 = v(xcore.p4) - v(xcore.n4)
let t5 = v(xcore.p5) - v(xcore.n5)
let t6 = v(xcore.p6) - v(xcore.n6)
let t7 = v(xcore.p7) - v(xcore.n7)
let t8 = v(xcore.p8) - v(xcore.n8)

* Follow each rising input edge through the lead-in to P0, then stage by stage to P8
let k = 2
while k < 20
  let rise = 50p + k*period
  if k >= 6
    let rise = rise + jump
  end
  meas tran edge_in when ckin_x=0 rise=1 td=$&rise > /dev/null
  let edge_at = edge_in
  foreach node ck_x l1_x l2_x t0
    meas tran next_edge when $node=0 cross=1 td=$&edge_at > /dev/null
    let edge_at = next_edge
  end
  let p0_at = edge_at
  foreach node t1 t2 t3 t4 t5 t6 t7 t8
    meas tran next_edge when $node=0 cross=1 td=$&edge_at > /dev/null
    let edge_at = next_edge
  end
  let lead_ps = (p0_at - edge_in)*1e12
  let delay_ps = (edge_at - p0_at)*1e12
  echo edge{$&k}_lead_ps = $&lead_ps
  echo edge{$&k}_delay_ps = $&delay_ps
  if k = 12
    let step_p0 = p0_at
  end
  let k = k + 1
end

* VCTRL step from the P0 edge of edge 12, at the middle of its ramp
let vctrl_mid = vhold_v - dv_v/2
meas tran vctrl_step when v(vctrl)=$&vctrl_mid fall=1 > /dev/null
let step_offset_ps = (vctrl_step - step_p0)*1e12
echo edges_step_offset_ps = $&step_offset_ps

* VCTRL and VREG settled before the VCTRL step, over whole periods
let settled_to = vctrl_step - 20p
let settled_from = settled_to - 3*period
meas tran vctrl_held avg v(vctrl) from=$&settled_from to=$&settled_to > /dev/null
meas tran vreg_held avg v(vreg) from=$&settled_from to=$&settled_to > /dev/null
echo edges_vctrl_v = $&vctrl_held
echo edges_vreg_v = $&vreg_held
echo edges_clock_ghz = 2.4
echo edges_jump_edge = 6
echo edges_step_edge = 12
echo edges_step_mv = 4
echo RUN_COMPLETE
.endc
.end
