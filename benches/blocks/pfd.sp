pt_pfd into pt_cp, net charge, overlap and blind time near lock
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_bias.sp"
.include "spice/pt_cp.sp"
.include "spice/pt_pfd.sp"
.include "spice/pt_reg.sp"

.param fclock=3.2g edge=16p first=300p arm=60p
.csparam vdd_v={vdd} period={1/fclock} first_edge={first}

* two-inverter clock driver, as a restorer drives REF and FB
.subckt clock_drive in out vdd vss
Nn1 mid in vss vss nmos_slvt l=20n nfin=2
Np1 mid in vdd vdd pmos_slvt l=20n nfin=2
Nn2 out mid vss vss nmos_slvt l=20n nfin=4
Np2 out mid vdd vdd pmos_slvt l=20n nfin=4
Cmid mid vss {0.15f*wire}
.ends clock_drive

* supply and bias
Vdd vdd 0 {vdd}
Xbias vbn vbp vdd 0 pt_bias

* REF and FB in phase
* The first FB pulse starts 60 ps early so that the REF edge after arming is taken, to avoid a DEC pulse a
* whole period long, whose recovery would take many cycles.
Vref refsrc 0 pulse(0 {vdd} {first} {edge} {edge} {0.5/fclock-edge} {1/fclock})
Rref refsrc refin {50*rspread}
Xrefdrive refin ref vdd 0 clock_drive
Vfb fbsrc fbarm pulse(0 {vdd} {first} {edge} {edge} {0.5/fclock-edge} {1/fclock})
Vfbarm fbarm 0 pwl(0 0 {first-arm-edge} 0 {first-arm} {vdd} {first} {vdd} {first+edge} 0)
Rfb fbsrc fbin {50*rspread}
Xfbdrive fbin fb vdd 0 clock_drive

* controls
Vpden pden 0 pwl(0 0 100p 0 {100p+edge} {vdd})
Vpreset preset 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 {vdd}
Xpfd ref fb pden inc incb dec decb vdd 0 pt_pfd
Xcp inc incb dec decb preset icp0 icp1 vbn vbp vctrl vdd 0 pt_cp

* regulator follower as the VCTRL load
Xreg vctrl vreg vbn vdd 0 pt_reg
Cvreg vreg 0 {0.15f*wire}
Cvbn vbn 0 {0.15f*wire}
Cvbp vbp 0 {0.15f*wire}
Cvctrl vctrl 0 {0.15f*wire}
Cinc inc 0 {0.15f*wire}
Cdec dec 0 {0.15f*wire}

.ic v(vctrl)={vdd-0.2}
.options method=trap klu
.control
let stop = first_edge + 10.6*period
tran 2p $&stop 0 2p
let half = vdd_v/2

* VCTRL drift a cycle over three groups of three cycles, sampled half a period after REF while the pump is idle
* VCTRL at the first group, where the drift is turned into a time with the pump current there
let t_first = first_edge + 1.5*period
meas tran vctrl_v find v(vctrl) at=$&t_first > /dev/null
echo vctrl_v = $&vctrl_v
let group = 0
while group < 3
  let t_begin = first_edge + (3*group + 1.5)*period
  let t_end = t_begin + 3*period
  meas tran v_begin find v(vctrl) at=$&t_begin > /dev/null
  meas tran v_end find v(vctrl) at=$&t_end > /dev/null
  let drift_uv = (v_end - v_begin)/3*1e6
  echo group{$&group}_drift_uv = $&drift_uv
  let group = group + 1
end

* INC and DEC widths in one cycle, and the time from the later input edge to the reset release
let t_cycle = first_edge + 5.75*period
meas tran inc_rise when v(inc)=$&half rise=1 td=$&t_cycle > /dev/null
meas tran inc_fall when v(inc)=$&half fall=1 td=$&inc_rise > /dev/null
meas tran dec_rise when v(dec)=$&half rise=1 td=$&t_cycle > /dev/null
meas tran dec_fall when v(dec)=$&half fall=1 td=$&dec_rise > /dev/null
meas tran ref_edge when v(ref)=$&half rise=1 td=$&t_cycle > /dev/null
meas tran fb_edge when v(fb)=$&half rise=1 td=$&t_cycle > /dev/null
let later = fb_edge
if ref_edge > fb_edge
  let later = ref_edge
end
meas tran release when v(xpfd.rst)=$&half fall=1 td=$&later > /dev/null
let inc_width_ps = (inc_fall - inc_rise)*1e12
let dec_width_ps = (dec_fall - dec_rise)*1e12
let overlap_ps = inc_width_ps
if dec_width_ps < inc_width_ps
  let overlap_ps = dec_width_ps
end
let blind_ps = (release - later)*1e12
print inc_width_ps dec_width_ps overlap_ps blind_ps
echo RUN_COMPLETE
.endc
.end
