* Rail threshold ladder

.subckt pt_ladder VREFLO VREFSR VREFHI VDD VSS

* Divider, 210k in all
* Every tap is a fixed fraction of VDD, so the thresholds on VCTRL track the supply.
Rtop VDD VREFHI '12k*rspread'  $ VREFHI 0.66 V at 0.70 V, VDD - 40 mV
Rsr VREFHI VREFSR '44k*rspread'  $ VREFSR 0.513 V at 0.70 V, Δ_SR of 0.267 VDD from the model's search check at ss_cold
Rmid VREFSR VREFLO '85k*rspread'  $ sets the span down to the low threshold
Rlow VREFLO VSS '69k*rspread'  $ VREFLO 0.23 V at 0.70 V, VREG_LO 0.25 V less 20 mV

* Kickback filters
Chi VREFHI VSS '50f*cspread'  $ holds a 0.07 fC sampler kick under 2 mV
Csr VREFSR VSS '50f*cspread'  $ same for the search threshold
Clo VREFLO VSS '50f*cspread'  $ same for the low threshold

.ends pt_ladder
