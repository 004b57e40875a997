* rail filter cell for the spacing element tests

.subckt dll VCTRL VDD VSS
Xrail VCTRLHI VREF CLK Q QB VDD VSS sampler
Rrailhi VCTRL VCTRLHI {1meg*rspread} $ filter
Crailhi VCTRLHI VSS {10f*cspread}
Rrailsr VCTRL
+ VCTRLSR {1meg*rspread}
Crailsr VCTRLSR VSS {10f*cspread}
.ends dll
