* two blocks on one supply, for the supply split tests
.subckt pt_pair IN OUT VDD VSS
Xfirst IN MID VDD VSS pt_buffer
Xsecond MID OUT VDD
+ VSS pt_buffer
Rpull MID VDD 10k
.ends pt_pair
