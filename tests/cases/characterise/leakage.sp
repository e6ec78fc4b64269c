* leakage of hb_inv_x2 with its input high, from one operating point
.include corner.inc
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {vdd}
x0 a y vdd vss hb_inv_x2
.option gmin=1e-15
.control
op
let power = -vdd * (i(vvdd) + i(va))
print power
.endc
.end
