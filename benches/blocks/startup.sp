pt_bias and pt_cp start-up from a supply ramp
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/pt_bias.sp
.include spice/pt_cp.sp
.include spice/pt_reg.sp

* supply ramp, PRESET release, then a band step from below VL
.param tramp=1n trise=10n trel=200n tdec=300n tpre=312n tstop=340n
.csparam tstop_v={tstop}
Vdd vdd 0 pwl(0 0 {tramp} 0 {tramp+trise} {vdd})
Vpre prs 0 pwl(0 0 {tramp} 0 {tramp+trise} {vdd} {trel} {vdd} {trel+20p} 0 {tpre} 0 {tpre+20p} {vdd})
Rpre prs preset {1k*rspread}

* pump idle with PDEN low, DEC held to pull VCTRL down before the band step
Vdec decs 0 pwl(0 0 {tdec} 0 {tdec+20p} {vdd} {tpre-2n} {vdd} {tpre-2n+20p} 0)
Vdecb decbs 0 pwl(0 0 {tramp} 0 {tramp+trise} {vdd} {tdec} {vdd} {tdec+20p} 0 {tpre-2n} 0 {tpre-2n+20p} {vdd})
Rdec decs dec {1k*rspread}
Rdecb decbs decb {1k*rspread}
Rinc inc 0 {1k*rspread}
Rincb incb vdd {1k*rspread}

* ICP code of band 0
Ricp0 icp0 0 {1k*rspread}
Ricp1 icp1 vdd {1k*rspread}

Xbias vbn vbp vdd 0 pt_bias
Xcp inc incb dec decb preset icp0 icp1 vbn vbp vctrl vdd 0 pt_cp
Xreg vctrl vreg vbn vdd 0 pt_reg

* unit sink and unit source on the bias lines
Nun1 un vbn un1 0 nmos_lvt l=20n nfin=2
Nun2 un1 vbn 0 0 nmos_lvt l=20n nfin=2
Vun un 0 0.35
Nup1 up vbp up1 vdd pmos_lvt l=20n nfin=2
Nup2 up1 vbp vdd vdd pmos_lvt l=20n nfin=2
Vup up 0 0.35

* line supply current drawn from VREG
Rline vreg 0 {2.7k*rspread}

* wire loads
Cw1 preset 0 {0.15f*wire}
Cw2 inc 0 {0.15f*wire}
Cw3 dec 0 {0.15f*wire}
Cw4 incb 0 {0.15f*wire}
Cw5 decb 0 {0.15f*wire}
Cw6 icp0 0 {0.15f*wire}
Cw7 icp1 0 {0.15f*wire}
Cw8 vreg 0 {0.15f*wire}
Cw9 un1 0 {0.15f*wire}
Cw10 up1 0 {0.15f*wire}

.options method=trap reltol=1e-4 klu
* Start from every node at 0 V, which is exact with the supply at 0 V, because the operating point there
* found no solution at ss_cold with the larger pump
.tran 1p {tstop} 0 50p uic

.control
run
let tramp = 1n
let trel = 200n
let tend = 299n
let tpre = 312n

* take the settled values just before release and at the end of the idle hold
let idle = v(xcp.vidle) - v(vctrl)
let replica = v(xcp.rep) - v(vctrl)
meas tran vbn_pre find v(vbn) at=199n > /dev/null
meas tran replica_pre find replica at=199n > /dev/null
meas tran idle_pre find idle at=199n > /dev/null

* settle from the start of the ramp: VBN within 1 mV, replica error within 2 mV, idle node within 5 mV
let bad_vbn = abs(v(vbn) - vbn_pre) gt 1m
let bad_replica = abs(replica - replica_pre) gt 2m
let bad_idle = abs(idle - idle_pre) gt 5m
let bad_set = bad_vbn + bad_replica + bad_idle + (time gt trel)
meas tran t_set when bad_set=0.5 fall=last > /dev/null
let settle_ns = (t_set - tramp) * 1e9

* The model fit reads only settle_ns, so it runs a copy of this deck that stops 1 ns after the release
* (tstop=201n), and everything after the release is measured only when the run reaches the band step.
let full = 0
if tstop_v > 339n
  let full = 1
end

if full
  meas tran vbn_end find v(vbn) at=299n > /dev/null
  meas tran replica_end find replica at=299n > /dev/null
  meas tran idle_end find idle at=299n > /dev/null

  * recovery after release, on the same tolerances
  let bad_vbn = abs(v(vbn) - vbn_end) gt 1m
  let bad_replica = abs(replica - replica_end) gt 2m
  let bad_idle = abs(idle - idle_end) gt 5m
  let bad_rec = bad_vbn + bad_replica + bad_idle + (time lt trel) + (time gt tend)
  meas tran t_rec when bad_rec=0.5 fall=last > /dev/null
  let recovery_ns = (t_rec - trel) * 1e9

  * unit currents once settled
  meas tran i_sink find i(Vun) at=199n > /dev/null
  meas tran i_source find i(Vup) at=199n > /dev/null
  let unit_sink_ua = -i_sink * 1e6
  let unit_source_ua = i_source * 1e6

  * preset level, and the band step from 0.30 V (below VL) to within 10 mV of it
  * The tracking pump's sink turns off near 0.4 V, so DEC may leave VCTRL above 0.30 V; the step then counts
  * from the PRESET edge.
  meas tran preset_v find v(vctrl) at=199n > /dev/null
  meas tran vctrl_step_end find v(vctrl) at=339n > /dev/null
  meas tran step_start_v find v(vctrl) at=$&tpre > /dev/null
  if step_start_v < 0.3
    meas tran t_low when v(vctrl)=0.3 rise=1 from=312n > /dev/null
  else
    let t_low = tpre
  end
  let near = abs(v(vctrl) - vctrl_step_end)
  let bad_pre = (near gt 10m) + (time lt tpre)
  meas tran t_pre when bad_pre=0.5 fall=last > /dev/null
  let preset_ns = (t_pre - t_low) * 1e9
end

* void the run when a figure is only the edge of its window
* A measure that cannot succeed stands in for the figure, so the run is void and not a pass.
if settle_ns > 150
  echo settle_ns: not settled 50 ns before PRESET falls
  meas tran settle_void when v(vdd)=-1 > /dev/null
  let settle_ns = settle_void
end
if full
  if recovery_ns > 80
    echo recovery_ns: not recovered 20 ns before the band step
    meas tran recovery_void when v(vdd)=-1 > /dev/null
    let recovery_ns = recovery_void
  end
  if preset_ns > 20
    echo preset_ns: VCTRL not near its preset level 7 ns before the end
    meas tran preset_void when v(vdd)=-1 > /dev/null
    let preset_ns = preset_void
  end
  print settle_ns recovery_ns preset_ns preset_v step_start_v unit_sink_ua unit_source_ua
else
  print settle_ns
end
echo RUN_COMPLETE
.endc
.end
