pt_ladder rail thresholds
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "spice/pt_ladder.sp"
.include "spice/pt_sampler.sp"
.include "spice/pt_sampler_n.sp"

Vdd vdd 0 {vdd}
Vladder vladder 0 {vdd}

* ladder with its three comparator inputs
Xdut vreflo vrefsr vrefhi vladder 0 pt_ladder
Xsr vrefsr vdd vdd q3 qb3 vdd 0 pt_sampler_n
Xhi vdd vrefhi vdd q1 qb1 vdd 0 pt_sampler_n
Xlo vreflo vdd vdd q2 qb2 vdd 0 pt_sampler

.control
op
let vrefhi_v = v(vrefhi)
let vrefsr_v = v(vrefsr)
let vreflo_v = v(vreflo)
let current_ua = -i(vladder)*1e6
print vrefhi_v vrefsr_v vreflo_v current_ua
echo RUN_COMPLETE
.endc
.end
