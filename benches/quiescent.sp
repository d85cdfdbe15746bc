hazwake_ldo quiescent current at no load, read at the end of a transient
.include ../spice/hazwake_ldo.spice
.param vlogic=1.2
.include supplies.sp

* enable, and 100 clocks, held low after them
ven en_s 0 pwl(0 0 2.25u 0 2.252u {vlogic})
ren en_s en 50
vclk clk_s 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u 100)
rclk clk_s clk 50

xdut vin vdd 0 vref ibias en clk vout ready divtop sab sab slim slim release release hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f

.control
save v(vout) i(vvin) i(vcap) i(vdiv) v(ready)
tran 200n 1.5m
let iin = -i(vvin)
meas tran iin_end avg iin from=1.48m to=1.5m
meas tran icap avg i(vcap) from=1.48m to=1.5m
meas tran idiv avg i(vdiv) from=1.48m to=1.5m
meas tran vout_end avg v(vout) from=1.48m to=1.5m
meas tran ready_end find v(ready) at=1.5m

* After a no-load wake-up VOUT can sit above regulation with the pass off,
* and VIN current then lacks the divider's share. So the pass current
* (divider plus output capacitor) must equal the divider current first.
if abs(icap) > 0.1*idiv or ready_end < 0.5
  echo "Error: not settled, output capacitor current $&icap A against the divider's $&idiv A"
else
  let iq_ua = iin_end*1e6
  print iq_ua
end
.endc
.end
