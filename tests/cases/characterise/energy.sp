* energy that VDD gives hb_inv_x2 as its input rises and falls once
.include corner.inc
.param ramp = {slew / 0.6}
.param rise = 1n
.param fall = {rise + period / 2}
.csparam supply = {vdd}
.csparam rise = {rise}
.csparam fall = {fall}
.csparam half = {period / 2}
.csparam early = {ramp / 2 + 10p}
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 pwl(0 0 {rise - ramp / 2} 0 {rise + ramp / 2} {vdd} {fall - ramp / 2} {vdd} {fall + ramp / 2} 0)
x0 a y vdd vss hb_inv_x2
cy y 0 {load}

* the trapezoidal rule rings on the supply current at a 1 ps step and misstates its charge by a fifth
.option method=gear
.control
let stop = fall + half
tran 1p $&stop
let drawn = -supply * integ(i(vvdd))
let first = rise - early
let second = fall - early
let third = stop - early
meas tran at_first find drawn at=$&first
meas tran at_second find drawn at=$&second
meas tran at_third find drawn at=$&third
meas tran standing_low find i(vvdd) at=$&second
meas tran standing_high find i(vvdd) at=$&third
let falling = at_second - at_first + supply * standing_low * half
let rising = at_third - at_second + supply * standing_high * half
print falling
print rising
.endc
.end
