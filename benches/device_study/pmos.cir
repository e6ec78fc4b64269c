* sg13_lv_pmos figures at one length, width and corner

.include corner.inc

vg g 0 dc 0 ac 1
vd d 0 dc 0
vb b 0 dc 0
xm d g 0 b sg13_lv_pmos w={width} l={length}

.control
let vlin = 0.05*polarity
let vrail = vdd*polarity
let vstep = 0.002*polarity
let vlow = 0.2*polarity
let target = 100n*width/length

* thresholds at |VDS| = 0.05 V
alter vd dc = $&vlin
dc vg 0 $&vrail $&vstep
let id = abs(i(vd))
let gm = polarity*deriv(id)
meas dc cross when id=$&target
meas dc peak max_at gm
meas dc gmpeak max gm
meas dc idpeak find id at=$&peak
let vth_gm = peak - polarity*idpeak/gmpeak - vlin/2
echo "vth_cc_v = $&cross"
* a peak at the end of the sweep is no maximum, so no value is printed
if abs(peak) lt vdd - 0.01
  echo "vth_gm_v = $&vth_gm"
end

* on current
alter vg dc = $&vrail
alter vd dc = $&vrail
op
let ion = abs(i(vd))/width
echo "ion_ua_per_um = $&ion"

* off current
alter vg dc = 0
op
let ioff = 1e6*abs(i(vd))/width
echo "ioff_pa_per_um = $&ioff"

* current at the paper's supply
alter vg dc = $&vlow
alter vd dc = $&vlow
op
let ilow = 1e3*abs(i(vd))/width
echo "ilow_na_per_um = $&ilow"

* gate capacitance at 100 kHz
alter vg dc = $&vrail
alter vd dc = 0
ac lin 1 100k 100k
let cgg = -1e3*imag(i(vg))/(2*pi*100k*width*length)
echo "cgg_ff_per_um2 = $&cgg"
.endc

.end
