hazwake_ldo load step between 20 mA and no load with a 1 us edge, capless
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param istart=0 iend=20m window=5u vlogic=1.2 capless=1 cout=100p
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

* the ramp starts 1 us into the run
iload vout 0 pwl(0 {istart} 1u {istart} 2u {iend})
.tran 5n {1u + window} 0 5n

.control
save v(vout) v(vin) i(vdiv) i(vvin) i(vcap) v(xdut.cl_hv) v(xdut.gate) v(xdut.eao)
+ @iload[current]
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
let i_load = @iload[current]
wrdata case.dat v(vout) i_load v(xdut.gate) v(xdut.eao)
.endc
.end
