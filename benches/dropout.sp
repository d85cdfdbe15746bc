hazwake_ldo dropout at 20 mA, VIN ramped slowly through the dropout point
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param vlogic=1.2 capless=0

* VIN holds the corner's value, falls fast to 1.45 V, then at 0.1 mV/us to 1.27 V,
* so the output capacitor carries about 0.1 mA at the dropout point
vvin vin_s 0 pwl(0 {vdd} 20u {vdd} 40u 1.45 1840u 1.27)
rvin vin_s vin 0.1
vvdd vdd_s 0 {vlogic}
rvdd vdd_s vdd 0.1
iibias 0 ibias 1u
ribias ibias 0 100meg
vvref vref_s 0 0.4
rvref vref_s vref 1k
vcap vout capn 0
cout capn esr 1u
resr esr esl 10m
lesl esl 0 1n

* enabled, clock held, normal limit level as after the count
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim_drv slim_in rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
vslim slim_drv slim_in 0
cready ready 0 20f
crel rel_seq 0 5f
iload vout 0 20m

* starting guesses in regulation
.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.eao)=0.6
.nodeset v(xdut.en_hvb)=0 v(xdut.lim_hvb)=0

.control
save v(vout) v(vin) i(vcap) i(vvin) i(vdiv) v(xdut.gate) v(xdut.xdrv.src) i(vslim) v(xdut.xea.tail)
tran 1u 1840u 0 2u

* in regulation at the corner's VIN before the ramp, with the pass carrying
* the load and the divider current
meas tran vreg avg v(vout) from=10u to=20u
meas tran idiv avg i(vdiv) from=10u to=20u
meas tran iin avg i(vvin) from=10u to=20u
meas tran icap_before avg i(vcap) from=10u to=20u
let iin_excess = -iin - 20m - idiv
print vreg idiv iin_excess icap_before
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or iin_excess > 0.5m or iin_excess < 0 or abs(icap_before) > 1u
  echo "Error: the run did not start in regulation"
  quit 1
end

let vdrop = 0.99*vreg
meas tran tdrop when v(vout)=vdrop fall=1 from=40u
if tdrop < 40u
  echo "Error: VOUT did not fall 1% below regulation on the slow ramp"
  quit 1
end
meas tran vin_at find v(vin) at=tdrop
meas tran vout_at find v(vout) at=tdrop
meas tran icap_at find i(vcap) at=tdrop
meas tran gate_at find v(xdut.gate) at=tdrop
meas tran vds_cs_at find v(xdut.xdrv.src) at=tdrop
meas tran islim_at find i(vslim) at=tdrop
meas tran tail_at find v(xdut.xea.tail) at=tdrop

* The pass must carry the load at the dropout point, so the run fails where
* the output capacitor supplies more than 0.2 mA of it.
let cap_ma = icap_at*1e3
if abs(cap_ma) > 0.2
  echo "Error: output capacitor carries $&cap_ma mA at the dropout point"
  quit 1
end
let dropout_mv = (vin_at - vout_at)*1e3
let tail_vsd = vin_at - tail_at
let sense_lim_ua = islim_at*1e6
print dropout_mv cap_ma gate_at vds_cs_at sense_lim_ua tail_vsd

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata dropout.dat v(vin) v(vout)
.endc
.end
