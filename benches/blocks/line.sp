Line delay, VREG and tap timing against VCTRL in every band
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

.param fclock=2.4g edge=25p vh={vdd-0.06} dv=0.066
.csparam vdd_v={vdd} half_period={0.5/fclock} clock_ghz={fclock/1g}

* supply
Vdd vdd 0 {vdd}

* input clock through a 50 ohm source
Vck cksrc 0 pulse(0 {vdd} 50p {edge} {edge} {0.5/fclock-edge} {1/fclock})
Rck cksrc ckin {50*rspread}
Cckin ckin 0 {0.15f*wire}
Xinbuf ckin ck ckb vdd 0 pt_inbuf
Xbias vbn vbp vdd 0 pt_bias

* band and control staircase
* Every band sweeps VCTRL down, because a line that has stopped does not start again on the way up.
Vb0 b0 0 pwl(0 0
+ 4700p {vdd*0} 4720p {vdd*1}
+ 9100p {vdd*1} 9120p {vdd*0}
+ 13500p {vdd*0} 13520p {vdd*1})
Vb1 b1 0 pwl(0 0
+ 9100p {vdd*0} 9120p {vdd*1})
Vctrl vctrl 0 pwl(0 {vh}
+ 1200p {vh-0*dv} 1210p {vh-1*dv}
+ 1900p {vh-1*dv} 1910p {vh-2*dv}
+ 2600p {vh-2*dv} 2610p {vh-3*dv}
+ 3300p {vh-3*dv} 3310p {vh-4*dv}
+ 4000p {vh-4*dv} 4010p {vh-5*dv}
+ 4700p {vh-5*dv} 4710p {vh-0*dv}
+ 5600p {vh-0*dv} 5610p {vh-1*dv}
+ 6300p {vh-1*dv} 6310p {vh-2*dv}
+ 7000p {vh-2*dv} 7010p {vh-3*dv}
+ 7700p {vh-3*dv} 7710p {vh-4*dv}
+ 8400p {vh-4*dv} 8410p {vh-5*dv}
+ 9100p {vh-5*dv} 9110p {vh-0*dv}
+ 10000p {vh-0*dv} 10010p {vh-1*dv}
+ 10700p {vh-1*dv} 10710p {vh-2*dv}
+ 11400p {vh-2*dv} 11410p {vh-3*dv}
+ 12100p {vh-3*dv} 12110p {vh-4*dv}
+ 12800p {vh-4*dv} 12810p {vh-5*dv}
+ 13500p {vh-5*dv} 13510p {vh-0*dv}
+ 14400p {vh-0*dv} 14410p {vh-1*dv}
+ 15100p {vh-1*dv} 15110p {vh-2*dv}
+ 15800p {vh-2*dv} 15810p {vh-3*dv}
+ 16500p {vh-3*dv} 16510p {vh-4*dv}
+ 17200p {vh-4*dv} 17210p {vh-5*dv})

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

* Newton stops at reltol 1e-2, vntol 0.1 mV and abstol 1 nA, as in the loop transient: 12 % fewer iterations
.options method=trap reltol=1e-2 vntol=1e-4 abstol=1e-9 klu
.save v(ckin) v(ck) v(ckb) v(vctrl) v(vreg) v(xcore.xline.l1p) v(xcore.xline.l1n) v(xcore.xline.l2p) v(xcore.xline.l2n)
.save v(xcore.p0) v(xcore.n0) v(xcore.p1) v(xcore.n1) v(xcore.p2) v(xcore.n2) v(xcore.p3) v(xcore.n3)
.save v(xcore.p4) v(xcore.n4) v(xcore.p5) v(xcore.n5) v(xcore.p6) v(xcore.n6) v(xcore.p7) v(xcore.n7)
.save v(xcore.p8) v(xcore.n8) v(xcore.xsample2.opb) v(xcore.xsample2.onb)

.control
tran 4p 18200p 0 4p
let stop = 18200p

* step ends, bands and VCTRL levels in the order they run
compose step_end values 1.2000n 1.9000n 2.6000n 3.3000n 4.0000n 4.7000n 5.6000n 6.3000n 7.0000n 7.7000n 8.4000n 9.1000n 10.0000n 10.7000n 11.4000n 12.1000n 12.8000n 13.5000n 14.4000n 15.1000n 15.8000n 16.5000n 17.2000n 17.9000n
compose step_band values 0 0 0 0 0 0 1 1 1 1 1 1 2 2 2 2 2 2 3 3 3 3 3 3
compose step_level values 0 1 2 3 4 5 0 1 2 3 4 5 0 1 2 3 4 5 0 1 2 3 4 5
let dwell = 0.7n
let window = 0.4n

* differential taps, each with the next one down the line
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
let u0 = t1
let u1 = t2
let u2 = t3
let u3 = t4
let u4 = t5
let u5 = t6
let u6 = t7
let u7 = t8

* The harmonic sampler's output latch holds a steady decision, so its decision is timed where OPB or ONB falls.
let decision_x = (v(xcore.xsample2.opb) + v(xcore.xsample2.onb) - abs(v(xcore.xsample2.opb) - v(xcore.xsample2.onb)))/2 - vdd_v/2

let index = 0
while index < length(step_end)
  let band = step_band[index]
  let level = step_level[index]
  let tto = step_end[index]
  let tfrom = tto - window
  let tstep = tto - dwell
  let stepped = 0
  if index > 0
    if step_band[index - 1] = band
      let stepped = 1
    end
  end

  * VCTRL and VREG at the end of the step, VREG over half periods to cancel the ripple
  let vreg_from = tto - 2*half_period
  meas tran vctrl_now avg v(vctrl) from=$&tfrom to=$&tto > /dev/null
  meas tran vreg_now avg v(vreg) from=$&vreg_from to=$&tto > /dev/null
  meas tran swing_now pp t8 from=$&tfrom to=$&tto > /dev/null
  echo band{$&band}_step{$&level}_vctrl_v = $&vctrl_now
  echo band{$&band}_step{$&level}_vreg_v = $&vreg_now
  echo band{$&band}_step{$&level}_swing_v = $&swing_now

  * VREG just before and just after the step, for the regulator pole
  if stepped
    let before_from = tstep - 2*half_period
    let after_from = tstep + 50p
    let after_to = after_from + 2*half_period
    meas tran vreg_before avg v(vreg) from=$&before_from to=$&tstep > /dev/null
    meas tran vreg_after avg v(vreg) from=$&after_from to=$&after_to > /dev/null
    echo band{$&band}_step{$&level}_vreg_before_v = $&vreg_before
    echo band{$&band}_step{$&level}_vreg_after_v = $&vreg_after
  end

  * A P8 swing below VREG means the line no longer passes edges.
  let running = 0
  if swing_now >= vreg_now
    let running = 1
  end

  * Sum the stage delays, each from the first tap crossing in the window. Every crossing is looked for
  * only where the signal changes sign, so that a stopped tap gives no failed measurement.
  let total = 0
  let late = 0
  foreach tap 0 1 2 3 4 5 6 7
    if running
      let running = 0
      meas tran top max t$tap from=$&tfrom to=$&tto > /dev/null
      meas tran bottom min t$tap from=$&tfrom to=$&tto > /dev/null
      if top > 0
        if bottom < 0
          meas tran tap_in when t$tap=0 cross=1 td=$&tfrom > /dev/null
          meas tran top max u$tap from=$&tap_in to=$&stop > /dev/null
          meas tran bottom min u$tap from=$&tap_in to=$&stop > /dev/null
          if top > 0
            if bottom < 0
              let running = 1
            end
          end
        end
      end
    end
    if running
      meas tran tap_out when u$tap=0 cross=1 td=$&tap_in > /dev/null
      let total = total + tap_out - tap_in
      if tap_out > tto
        let late = late + 1
      end

      * A stage slower than half a period passes no edge at the clock.
      if tap_out - tap_in > half_period
        let running = 0
      end
    end
  end

  * input clock edge to P0, through the buffer and both lead-in stages
  if running
    meas tran ck_in when ckin_x=0 rise=1 td=$&tfrom > /dev/null
    let edge_at = ck_in
    foreach node ck_x l1_x l2_x t0
      if running
        let running = 0
        meas tran top max $node from=$&edge_at to=$&stop > /dev/null
        meas tran bottom min $node from=$&edge_at to=$&stop > /dev/null
        if top > 0
          if bottom < 0
            meas tran next_edge when $node=0 cross=1 td=$&edge_at > /dev/null
            let edge_at = next_edge
            let running = 1
          end
        end
      end
    end
  end

  * P0 rising edge to the harmonic sampler decision
  if running
    let running = 0
    meas tran p0_rise when t0=0 rise=1 td=$&tfrom > /dev/null
    meas tran top max decision_x from=$&p0_rise to=$&stop > /dev/null
    meas tran bottom min decision_x from=$&p0_rise to=$&stop > /dev/null
    if top > 0
      if bottom < 0
        meas tran decided when decision_x=0 fall=1 td=$&p0_rise > /dev/null
        let running = 1
      end
    end
  end

  echo band{$&band}_step{$&level}_running = $&running
  if running
    let delay_ps = total*1e12
    let ck_to_p0_ps = (edge_at - ck_in)*1e12
    echo band{$&band}_step{$&level}_delay_ps = $&delay_ps
    echo band{$&band}_step{$&level}_late_edges = $&late
    echo band{$&band}_step{$&level}_ck_to_p0_ps = $&ck_to_p0_ps
    let t_r_ps = (decided - p0_rise)*1e12
    echo band{$&band}_step{$&level}_t_r_ps = $&t_r_ps
  end
  let index = index + 1
end
echo tuning_clock_ghz = $&clock_ghz
echo RUN_COMPLETE
.endc
.end
