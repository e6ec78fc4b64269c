* second values for sg13_lv_pmos at one length, width and corner

.include corner.inc

* vgate, the study's constant-current threshold, written by the test
.include bias.inc

.param vrail = {polarity*vdd}
.param vlin = {polarity*0.05}
.param vstep = {polarity*0.01}

* threshold device at |VDS| = 0.05 V
vgt gt 0 dc {vgate}
vdt dt 0 dc {vlin}
xt dt gt 0 0 sg13_lv_pmos w={width} l={length}

* two devices of half width in parallel
vgp gp 0 dc {vrail}
vdp dp 0 dc {vrail}
xpa dp gp 0 0 sg13_lv_pmos w={width/2} l={length}
xpb dp gp 0 0 sg13_lv_pmos w={width/2} l={length}

* one device with gate and drain on one supply
vs s 0 dc {vrail}
xs s s 0 0 sg13_lv_pmos w={width} l={length}

* off device discharging a precharged capacitor
vgo go 0 dc 0
xo do go 0 0 sg13_lv_pmos w={width} l={length}
co do 0 100f
.ic v(do)={vrail}

* gate stepped by 20 mV around VDD
vgc gc 0 pwl(0 {vrail-vstep} 1n {vrail-vstep} 2n {vrail+vstep} 3n {vrail+vstep})
xc 0 gc 0 0 sg13_lv_pmos w={width} l={length}

.control
let vrail = vdd*polarity
let vgstep = 0.002*polarity
let vend = 0.995*vrail
let drop = 0.005*vdd
let ctotal = 100f

* the model's own threshold and the two on currents
op
let vth = @n.xt.nsg13_lv_pmos[vth]
echo "vth_op_v = $&vth"
let pair = abs(i(vdp))/width
echo "ion_pair_ua_per_um = $&pair"
let diode = abs(i(vs))/width
echo "ion_diode_ua_per_um = $&diode"

* threshold sweep for the test's own extraction
set wr_singlescale
dc vgt 0 $&vrail $&vgstep
wrdata idvg.txt i(vdt)

* drain falls by 6 mV, 0.5 percent of VDD
tran 100u 200m
meas tran tfall when v(do)=$&vend
let ioff = 1e6*ctotal*drop/tfall/width
echo "ioff_discharge_pa_per_um = $&ioff"

* charge into the gate over the step
tran 5p 3n
meas tran charge integ i(vgc) from=0.9n to=2.1n
let cgg = -1e3*charge/(2*0.01*polarity)/(width*length)
echo "cgg_charge_ff_per_um2 = $&cgg"
.endc

.end
