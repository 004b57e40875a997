# Lock table with a band written as text

[[point]]
corner = "tt"
fin_ghz = 3.2
process = "tt"
vdd = 0.7
temp = 25
rspread = 1.0
cspread = 1.0
wire = 1.0
fingerprint = "0123456789abcdef0123"
vrefsr = 0.52
vreflo = 0.23
[point.lock]
band = "one"
vctrl = 0.528
vreg = 0.288
delay_ps = 312.5
[point.rejected]
band = 0
vctrl = 0.52
delay_ps = 217.2
[point.lowest]
band = 1
vctrl = 0.52
vreg = 0.28
delay_ps = 330.3
f_lock_ghz = 3.028
flag = "railsr"
