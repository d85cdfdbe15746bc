hazwake_ldo capless window firings while the load is held
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param iload=0 vlogic=1.2 capless=1 cout=100p
.include supplies.sp
.include regulating.sp

* enabled, clock held, normal limit level
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim slim rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f
iload vout 0 {iload}

* A firing is counted only if a time point falls inside it, so the step
* ceiling is the shortest firing that is sure to count. The comparators fire
* and release some 50 ns after FB crosses their thresholds (window bench at
* tt), and 50 ns is about one such delay.
.tran 5n 50u 0 50n

.control
save v(vout) v(vin) i(vdiv) i(vcap) v(xdut.cl_hv) v(xdut.boost_b) v(xdut.pull)
run

* the run must start in regulation, the output capacitor idle, in the capless mode
let vreg = v(vout)[0]
let idiv = i(vdiv)[0]
meas tran icap_before avg i(vcap) from=0.2u to=1u
let strap = v(xdut.cl_hv)[0]/v(vin)[0]
print vreg idiv icap_before strap
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or abs(icap_before) > 1u or strap < 0.9
  echo "Error: the run did not start in regulation in the capless mode"
  quit 1
end

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata case.dat v(vin) v(xdut.boost_b) v(xdut.pull)
.endc
.end
