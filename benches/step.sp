hazwake_ldo undershoot for a 1 mA to 20 mA load step with a 1 us edge, and back in the capless mode
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param vlogic=1.2 capless=0 cout=1u
.include supplies.sp
.include regulating.sp

* enabled, normal limit level
* The clock is held in the 1 uF mode. In the capless mode it runs, so the
* sequencer raises READY before the step at 120 us and READY is seen through it.
ven en_s 0 {vlogic}
ren en_s en 50
.if (capless > 0.5)
vclk clk_s 0 pulse(0 {vlogic} 0.5u 2n 2n 0.5u 1u)
.else
vclk clk_s 0 0
.endif
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim slim rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f
.if (capless > 0.5)
iload vout 0 pwl(0 1m 120u 1m 121u 20m 140u 20m 141u 1m)
.csparam tstop=160u
.csparam tstep=120u
.else
iload vout 0 pwl(0 1m 20u 1m 21u 20m)
.csparam tstop=60u
.csparam tstep=20u
.endif

.control
save v(vout) i(vdiv) i(vvin) i(vcap) v(xdut.pgood_lv) v(ready)
tran 20n $&tstop

* The run starts from the operating point, which must regulate, with the
* pass carrying the load and the divider current and the output capacitor
* idle before the step.
let vreg = v(vout)[0]
let idiv = i(vdiv)[0]
let iin_excess = -i(vvin)[0] - 1m - idiv
let before = tstep - 5u
meas tran icap_before avg i(vcap) from=$&before to=$&tstep
print vreg idiv iin_excess icap_before
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or iin_excess > 0.5m or iin_excess < 0 or abs(icap_before) > 1u
  echo "Error: the run did not start in regulation"
  quit 1
end

* pgood must stay high through the undershoot
meas tran pgood_min min v(xdut.pgood_lv) from=$&tstep to=$&tstop
print pgood_min

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata step.dat v(vout) v(ready)
.endc
.end
