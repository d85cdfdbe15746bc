known answers for the hazwake_dis discharge and bleed measurements
* shape 0: discharge with tau 100 us and 12 mA peak, gate 50 ns after EN
* shape 1: bleed steps of 1 mA, 2 nA and 12 mA, 3 nA from the powered-down sources
* shape 2: discharge that stops at 50 mV
.param shape=0
vpar_vlogic par_vlogic 0 1.2
vpar_vdd par_vdd 0 1.8
ven en 0 pwl(0 1.2 10u 1.2 10.002u 0)
ven_hvb en_hvb 0 pwl(0 0 10.041u 0 10.061u 1.8)
bvout vout 0 v = time < 10u ? 1.2 : 1.2*exp(-(time - 10u)/100u)*(shape == 2 ? 0.95 : 1) + (shape == 2 ? 50m : 0)
vsense sense 0 0
bsense 0 sense i = shape == 1 ? (time < 20u ? 1m : (time < 40u ? 2n : 12m)) : (time < 10u ? 0 : 12m*exp(-(time - 10u)/100u))
vout_off leak_vout 0 0
ileak_vout leak_vout 0 1n
ven_off leak_en 0 0
ileak_en leak_en 0 0.5n
vlim_off leak_lim 0 0
ileak_lim leak_lim 0 0.5n
ven_offb leak_enb 0 0
ileak_enb leak_enb 0 1n

.control
set num_threads=1
let failures = 0

* every run comes first, because a sourced measure replaces the current circuit
tran 10n 1m 0 100n
set plot_1 = $curplot
setplot new
set plot_empty = $curplot
alterparam shape=1
reset
tran 10n 60u 0 100n
set plot_2 = $curplot
alterparam shape=2
reset
tran 10n 1m 0 100n
set plot_3 = $curplot

* discharge
setplot $plot_1
let tstop = 1m
source $ROOT/benches/blocks/dis_measure.sp
if dis_ok = 0
  echo "fail: good discharge rejected"
  let failures = failures + 1
else
  if abs(dis_tau_us - 100) > 0.5 | abs(dis_time_to_12mv_us - 460.5) > 1
    echo "fail: time constant"
    let failures = failures + 1
  end
  if abs(dis_peak_ma - 12) > 0.06
    echo "fail: peak current"
    let failures = failures + 1
  end
  if abs(dis_gate_rise_ns - 50) > 1
    echo "fail: gate delay"
    let failures = failures + 1
  end
end
let tstop = 2m
source $ROOT/benches/blocks/dis_measure.sp
if dis_ok = 1
  echo "fail: short transient accepted"
  let failures = failures + 1
end

* bleed and leakage
setplot $plot_2
let tstop = 60u
source $ROOT/benches/blocks/dis_bleed_measure.sp
if dis_bleed_ok = 0
  echo "fail: good bleed rejected"
  let failures = failures + 1
else
  if abs(dis_bleed_ma - 1) > 0.005 | abs(dis_released_na - 2) > 0.01
    echo "fail: bleed current"
    let failures = failures + 1
  end
  if abs(dis_path_ohm - 100) > 0.5
    echo "fail: path resistance"
    let failures = failures + 1
  end
  if abs(dis_powerdown_leak_na - 3) > 0.015
    echo "fail: leakage"
    let failures = failures + 1
  end
end
let tstop = 120u
source $ROOT/benches/blocks/dis_bleed_measure.sp
if dis_bleed_ok = 1
  echo "fail: short transient accepted by the bleed measure"
  let failures = failures + 1
end

* discharge that never reaches 12 mV
setplot $plot_3
let tstop = 1m
source $ROOT/benches/blocks/dis_measure.sp
if dis_ok = 1
  echo "fail: incomplete discharge accepted"
  let failures = failures + 1
end

* no inputs at all
setplot $plot_empty
let tstop = 1m
source $ROOT/benches/blocks/dis_measure.sp
if dis_ok = 1
  echo "fail: empty plot accepted"
  let failures = failures + 1
end
source $ROOT/benches/blocks/dis_bleed_measure.sp
if dis_bleed_ok = 1
  echo "fail: empty plot accepted by the bleed measure"
  let failures = failures + 1
end

print failures
if failures > 0
  quit 1
end
echo "dis_measure_test passed"
.endc
.end
