hazwake_ldo ringing after a 100 uA load step with a 20 ns edge
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param iload=0 window=10u vlogic=1.2 capless=0 cout=1u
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

* The step comes 1 us into the run. The window after it is the case's: the
* crossover falls to some 25 kHz at no load, so light loads need longer.
iload vout 0 pwl(0 {iload} 1u {iload} 1.02u {iload + 100u})
.tran 5n {1u + window} 0 {window > 5u ? window/1000 : window/2000}

.control
save v(vout) i(vdiv) i(vvin) i(vcap)
run

* the run must start in regulation, the output capacitor idle
let vreg = v(vout)[0]
let idiv = i(vdiv)[0]
meas tran icap_before avg i(vcap) from=0.2u to=1u
print vreg idiv icap_before
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or abs(icap_before) > 1u
  echo "Error: the run did not start in regulation"
  quit 1
end

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata case.dat v(vout)
.endc
.end
