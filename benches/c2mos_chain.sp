* eight hb_dff_c2mos_x1 in a chain, one 1 clocked in
.include corner.inc
.param t0 = {2 * period}
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {t0} {slew} {slew} {period / 2 - slew} {period})
vd d0 0 pwl(0 0 {t0 - period / 2} 0 {t0 - period / 2 + slew} {vdd} {t0 + period / 2} {vdd} {t0 + period / 2 + slew} 0)
x0 d0 clk q0 vdd 0 hb_dff_c2mos_x1
x1 q0 clk q1 vdd 0 hb_dff_c2mos_x1
x2 q1 clk q2 vdd 0 hb_dff_c2mos_x1
x3 q2 clk q3 vdd 0 hb_dff_c2mos_x1
x4 q3 clk q4 vdd 0 hb_dff_c2mos_x1
x5 q4 clk q5 vdd 0 hb_dff_c2mos_x1
x6 q5 clk q6 vdd 0 hb_dff_c2mos_x1
x7 q6 clk q7 vdd 0 hb_dff_c2mos_x1

* every flop stores 0
.ic v(x0.x)={vdd} v(x1.x)={vdd} v(x2.x)={vdd} v(x3.x)={vdd} v(x4.x)={vdd} v(x5.x)={vdd} v(x6.x)={vdd} v(x7.x)={vdd}
.ic v(x0.xf)=0 v(x1.xf)=0 v(x2.xf)=0 v(x3.xf)=0 v(x4.xf)=0 v(x5.xf)=0 v(x6.xf)=0 v(x7.xf)=0
.ic v(x0.out)=0 v(x1.out)=0 v(x2.out)=0 v(x3.out)=0 v(x4.out)=0 v(x5.out)=0 v(x6.out)=0 v(x7.out)=0
.ic v(x0.of)={vdd} v(x1.of)={vdd} v(x2.of)={vdd} v(x3.of)={vdd} v(x4.of)={vdd} v(x5.of)={vdd} v(x6.of)={vdd} v(x7.of)={vdd}

.csparam period = {period}
.csparam t0 = {t0}
.control
let tstop = t0 + 9.5 * period
tran 10p $&tstop

* the capture edge at t0 is edge 1, so edge k is at t0 + (k - 1) period
let after_7 = t0 + 6.95 * period
let after_8 = t0 + 7.95 * period
let after_9 = t0 + 8.95 * period
meas tran q7_after_7 find v(q7) at=$&after_7
meas tran q7_after_8 find v(q7) at=$&after_8
meas tran q7_after_9 find v(q7) at=$&after_9
.endc
.end
