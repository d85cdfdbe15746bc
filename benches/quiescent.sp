hazwake_ldo quiescent current at no load, read at the end of a transient
.include ../spice/hazwake_ldo.spice
.include ../build/hazwake_seq.spice
.param vlogic=1.2 capless=0 cout=1u
.include supplies.sp
.include regulating.sp
.include strap.sp

* enabled, clock held, normal limit level as after the count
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

.control
save v(vout) i(vvin) i(vcap) i(vdiv) v(xdut.cl_hv)
tran 1u 300u
let iin = -i(vvin)
meas tran iin_end avg iin from=280u to=300u
meas tran icap avg i(vcap) from=280u to=300u
meas tran idiv avg i(vdiv) from=280u to=300u
meas tran vout_end avg v(vout) from=280u to=300u
let strap_end = -1
meas tran strap_end avg v(xdut.cl_hv) from=280u to=300u
if abs(strap_end - strap_level) > strap_band
  echo "Error: capless strap at $&strap_end V with EN high, not the mode of the run"
  quit 1
end

* With VOUT above regulation the pass turns off and the output capacitor
* feeds the divider, so VIN current lacks the divider's share. The pass
* current (divider plus output capacitor) must equal the divider current.
if abs(icap) > 0.1*idiv or abs(vout_end - 1.2) > 0.06
  echo "Error: not settled, output capacitor current $&icap A against the divider's $&idiv A"
  quit 1
end
let iq_ua = iin_end*1e6
print iq_ua
.endc
.end
