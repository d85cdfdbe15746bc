hazwake_comp nulling resistor with its series switch on
.include ../../spice/hazwake_comp.spice

* capless mode, enabled, VOUT regulated
vin vin 0 {vdd}
vout vout 0 1.2
vgate gate 0 {vdd - 0.8}
vcomp comp 0 0.4
vcl cl_hv 0 {vdd}
vclb cl_hvb 0 0
venb en_hvb 0 0
xdut gate vout comp 0 cl_hv cl_hvb en_hvb vin 0 hazwake_comp

* test current into node m, which Cm keeps apart from GATE at DC
itest 0 xdut.m 0

.control
set num_threads=1
* with the switch open, m floats and the figure lands far outside its window
dc itest -20u 20u 40u
let comp_rm_ohm = (v(xdut.m)[1] - v(xdut.m)[0])/40u
print comp_rm_ohm
.endc
.end
