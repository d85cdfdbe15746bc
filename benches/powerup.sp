hazwake_ldo supplies ramping with EN low, in both orders
.include ../spice/hazwake_ldo.spice
.include ../build/hazwake_seq.spice
.param vlogic=1.2 tvin=1u tvdd=50u capless=0

* VIN and VDD ramp in 10 us, in the order the parameters give; the run ends
* 15 us after the later ramp
vvin vin_s 0 pwl(0 0 {tvin} 0 {tvin+10u} {vdd})
rvin vin_s vin 0.1
vvdd vdd_s 0 pwl(0 0 {tvdd} 0 {tvdd+10u} {vlogic})
rvdd vdd_s vdd 0.1
iibias 0 ibias 1u
ribias ibias 0 100meg
vvref vref_s 0 0.4
rvref vref_s vref 1k

* EN low, clock held
ven en_s 0 0
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

xdut vin vdd 0 vref ibias en clk capless vout ready hazwake_ldo
cready ready 0 20f
cout vout esr 1u
resr esr esl 10m
lesl esl 0 1n

.control
save v(vout) v(xdut.xcore.en_hv) v(xdut.xcore.gate)
let n = 0
foreach order vin_first vdd_first
  let n = n + 1
  if n eq 2
    alterparam tvin = 50u
    alterparam tvdd = 1u
    reset
  end
  tran 100n 75u
  meas tran vout_peak max v(vout) from=0 to=75u
  meas tran en_hv_peak max v(xdut.xcore.en_hv) from=0 to=75u
  let vout_mv = vout_peak*1e3
  print vout_mv en_hv_peak
end
.endc
.end
