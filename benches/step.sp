hazwake_ldo undershoot for a 1 mA to 20 mA load step with a 1 us edge
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param vlogic=1.2 capless=0 cout=1u
.include supplies.sp
.include regulating.sp

* enabled, clock held, normal limit level
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim slim rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f
iload vout 0 pwl(0 1m 20u 1m 21u 20m)

.control
save v(vout) i(vdiv) i(vvin) i(vcap) v(xdut.pgood_lv)
tran 20n 60u

* The run starts from the operating point, which must regulate, with the
* pass carrying the load and the divider current and the output capacitor
* idle before the step.
let vreg = v(vout)[0]
let idiv = i(vdiv)[0]
let iin_excess = -i(vvin)[0] - 1m - idiv
meas tran icap_before avg i(vcap) from=15u to=20u
print vreg idiv iin_excess icap_before
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or iin_excess > 0.5m or iin_excess < 0 or abs(icap_before) > 1u
  echo "Error: the run did not start in regulation"
  quit 1
end

* pgood must stay high through the undershoot
meas tran pgood_min min v(xdut.pgood_lv) from=20u to=60u
print pgood_min

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata step.dat v(vout)
.endc
.end
