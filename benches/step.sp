hazwake_ldo undershoot for a 1 mA to 20 mA load step with a 1 us edge, and back in the capless mode
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param vlogic=1.2 capless=0 cout=1u
.include supplies.sp
.include regulating.sp

* normal limit level
* In the 1 uF mode the run starts enabled from the operating point with the
* clock held. In the capless mode EN rises at 1 us and the clock runs, so the
* sequencer is reset and raises READY, at 20.25 us, before the step at 26 us.
.if (capless > 0.5)
ven en_s 0 pwl(0 0 1u 0 1.01u {vlogic})
vclk clk_s 0 pulse(0 {vlogic} 0.5u 2n 2n 0.5u 1u)
.else
ven en_s 0 {vlogic}
vclk clk_s 0 0
.endif
ren en_s en 50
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
iload vout 0 pwl(0 1m 26u 1m 27u 20m 36u 20m 37u 1m)
.csparam tstop=50u
.csparam tstep=26u
.csparam tcheck=25u
.else
iload vout 0 pwl(0 1m 20u 1m 21u 20m)
.csparam tstop=45u
.csparam tstep=20u
.csparam tcheck=0
.endif

.control
save v(vout) i(vdiv) i(vvin) i(vcap) v(xdut.pgood_lv) v(ready)
tran 20n $&tstop

* The run must regulate before the step (from the operating point in the
* 1 uF mode), with the pass carrying the load and the divider current and
* the output capacitor idle.
meas tran vreg find v(vout) at=$&tcheck
meas tran idiv find i(vdiv) at=$&tcheck
meas tran iin find i(vvin) at=$&tcheck
let iin_excess = -iin - 1m - idiv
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
