* Rail threshold ladder

.subckt pt_ladder VREFLO VREFHI VDD VSS

* Divider, 210k in all
* VREFHI = VDD*(Rmid+Rlow)/210k and VREFLO = VDD*Rlow/210k, so both scale with VDD.
Rtop VDD VREFHI '12k*rspread'  $ VREFHI 0.66 V at 0.70 V, VDD - 40 mV
Rmid VREFHI VREFLO '129k*rspread'  $ sets the span between the thresholds
Rlow VREFLO VSS '69k*rspread'  $ VREFLO 0.23 V at 0.70 V, VREG_LO 0.25 V less 20 mV

* Kickback filters
Chi VREFHI VSS '50f*cspread'  $ holds a 0.07 fC sampler kick under 2 mV
Clo VREFLO VSS '50f*cspread'  $ same for the low threshold

.ends pt_ladder
