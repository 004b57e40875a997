* two blocks on one supply, for the supply split tests
.subckt pt_pair IN OUT VDD VSS
Xfirst IN MID VDD VSS pt_buffer
Xsecond MID OUT VDD
+ VSS pt_buffer
Cwire MID VSS 1f
.ends pt_pair
