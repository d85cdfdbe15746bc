hazwake_ldo power-down current and output discharge with EN low
.include ../spice/hazwake_ldo.spice
.include ../build/hazwake_seq.spice
.param vlogic=1.2 capless=0 cout=1u
.include supplies.sp

* disabled, clock held, the sequencer in reset
ven en_s 0 0
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

xdut vin vdd 0 vref ibias en clk capless vout ready hazwake_ldo
cready ready 0 20f

* the output capacitor starts charged, as after a frame; an initial condition
* on VOUT itself, against the closed discharge switch, stopped the first step
.ic v(capn)=1.2 v(esr)=0

.control
save v(vout) i(vvin) i(vvdd)
tran 1u 1m
let ivin = -i(vvin)
let ivdd = -i(vvdd)
let ivin_end = -1e30
let ivdd_end = -1e30
let vout_end = -1e30
meas tran ivin_end avg ivin from=0.9m to=1m
meas tran ivdd_end avg ivdd from=0.9m to=1m
meas tran vout_end find v(vout) at=1m
if ivin_end = -1e30 | ivdd_end = -1e30 | vout_end = -1e30
  echo "Error: a measure failed"
  quit 1
end
let ioff_vin_na = ivin_end*1e9
let ioff_vdd_na = ivdd_end*1e9
let ioff_na = ioff_vin_na + ioff_vdd_na
let vout_mv = vout_end*1e3
print ioff_na ioff_vin_na ioff_vdd_na vout_mv
.endc
.end
