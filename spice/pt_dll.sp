* pt_dll
.subckt pt_dll CKIN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 NH0 NH1 NH2 NH3 NH4 NH5 NH6 NH7 CKOUT CLKDIV
+ CKLOSS B0 B1 ICP0 ICP1 PRESET PDEN EVEN0 EVEN1 EVEN2 EVEN3 ODD0 ODD1 ODD2 ODD3 WEIGHT0 WEIGHT1
+ WEIGHT2 WEIGHT3 WEIGHT4 WEIGHT5 WEIGHT6 WEIGHT7 WEIGHT8 WEIGHT9 WEIGHT10 WEIGHT11 WEIGHT12
+ WEIGHT13 WEIGHT14 WEIGHT15 HL0 HL1 HL2 RAILHI RAILSR RAILLO ALIVE MON VDD VSS

* input buffer and bias
Xinbuf CKIN CK CKB VDD VSS pt_inbuf
Xbias VBN VBP VDD VSS pt_bias

* regulator, line and tap loads
Xcore CK CKB B0 B1 VCTRL VBN REF FB HL0 HL1 HL2 PH0 NH0 PH1 NH1 PH2 NH2 PH3 NH3 PH4 NH4 PH5 NH5 PH6
+ NH6 PH7 NH7 PH8 NH8 VREG VDD VSS pt_core

* phase detector and pump
Xpfd REF FB PDEN INC INCB DEC DECB VDD VSS pt_pfd
Xcp INC INCB DEC DECB PRESET ICP0 ICP1 VBN VBP VCTRL VDD VSS pt_cp

* rail comparators
Xladder VREFLO VREFSR VREFHI VDD VSS pt_ladder
Xraillo VREFLO VREG CLKDIV RAILLO RAILLOB VDD VSS pt_sampler
Xrailhi VCTRLHI VREFHI CLKDIV RAILHI RAILHIB VDD VSS pt_sampler_n
Xrailsr VREFSR VCTRLSR CLKDIV RAILSR RAILSRB VDD VSS pt_sampler_n

* rail sampler inputs filtered off VCTRL
* Each sampler kicks its input at both CLKDIV edges, which stepped C_loop by about 0.24 mV and broke the lock spread.
* The 10 ns filter averages the two opposite kicks locally and its time constant stays under a fifth of the search at every corner.
* Keep the filter capacitance small, because 100 fF through 100 kohm sat beside C_loop at the loop bandwidth and cut it by 10 to 12 MHz.
* On 10 fF the kicks swing each filter node by 7 to 22 mV, which moved RAILHI's threshold by 3 to 5 mV at ff_hot.
Rrailhi VCTRL VCTRLHI {1meg*rspread} $ 10 ns with Crailhi, three CLKDIV periods at 2.4 GHz
Crailhi VCTRLHI VSS {10f*cspread} $ a hundredth of C_loop, so the two filters add about 2 % to it
Rrailsr VCTRL VCTRLSR {1meg*rspread} $ matches Rrailhi
Crailsr VCTRLSR VSS {10f*cspread} $ matches Crailhi

* lane interpolator and monitor sampler
Xinterp PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 NH0 NH1 NH2 NH3 NH4 NH5 NH6 NH7 EVEN0 EVEN1 EVEN2 EVEN3 ODD0
+ ODD1 ODD2 ODD3 WEIGHT0 WEIGHT1 WEIGHT2 WEIGHT3 WEIGHT4 WEIGHT5 WEIGHT6 WEIGHT7 WEIGHT8 WEIGHT9
+ WEIGHT10 WEIGHT11 WEIGHT12 WEIGHT13 WEIGHT14 WEIGHT15 VBP CKOUT VDD VSS pt_interp
Xmonitor CK CKB CKOUT MON MONB VDD VSS pt_sampler_n

* logic clock and clock detector
Xdiv CK CLKDIV VDD VSS pt_div8
Xckdet CK VBP CKLOSS VDD VSS pt_ckdet

* alive flag from FB, so that a line that stops past P0 stops it too; REF carries the same divider load
Xalive8 FB ALIVE8 VDD VSS pt_div8
Xalive64 ALIVE8 ALIVE VDD VSS pt_div8
Xrefdiv8 REF REFDIV8 VDD VSS pt_div8
Xrefdiv64 REFDIV8 REFDIV64 VDD VSS pt_div8

* wire loads
Cwck CK VSS {0.15f*wire}
Cwckb CKB VSS {0.15f*wire}
Cwvbn VBN VSS {0.15f*wire}
Cwvbp VBP VSS {0.15f*wire}
Cwvctrl VCTRL VSS {0.15f*wire}
Cwvreg VREG VSS {0.15f*wire}
Cwref REF VSS {0.15f*wire}
Cwfb FB VSS {0.15f*wire}
Cwinc INC VSS {0.15f*wire}
Cwincb INCB VSS {0.15f*wire}
Cwdec DEC VSS {0.15f*wire}
Cwdecb DECB VSS {0.15f*wire}
Cwvreflo VREFLO VSS {0.15f*wire}
Cwvrefhi VREFHI VSS {0.15f*wire}
Cwvrefsr VREFSR VSS {0.15f*wire}
Cwvctrlhi VCTRLHI VSS {0.15f*wire}
Cwvctrlsr VCTRLSR VSS {0.15f*wire}
Cwraillob RAILLOB VSS {0.15f*wire}
Cwrailhib RAILHIB VSS {0.15f*wire}
Cwrailsrb RAILSRB VSS {0.15f*wire}
Cwmonb MONB VSS {0.15f*wire}
Cwalive8 ALIVE8 VSS {0.15f*wire}
Cwrefdiv8 REFDIV8 VSS {0.15f*wire}
Cwrefdiv64 REFDIV64 VSS {0.15f*wire}
.ends pt_dll
