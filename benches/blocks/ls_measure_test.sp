known answers for the hazwake_ls measurements
* shape 0: OUT rises 30 ns and falls 5 ns after IN, OUTB falls 3.982 ns and rises 19.989 ns after IN,
*          1.5 nA idle with IN low and 20.2 nA with IN high, VIN 1.8 V
* shape 1: OUTB never falls
.param shape=0
vpar_vdd par_vdd 0 1.8
vpar_vlogic par_vlogic 0 1.2
vinput in 0 pwl(0 0 20u 0 20.002u 1.2 40u 1.2 40.002u 0)
vout out 0 pwl(0 0 20.021u 0 20.041u 1.8 40u 1.8 40.001u 1.8 40.011u 0 59.9u 3m)
voutb_wave outb_wave 0 pwl(0 1.79 20.001u 1.79 20.009u 2m 40u 2m 40.011u 2m 40.031u 1.8)
bvoutb outb 0 v = shape == 1 ? 1.79 : v(outb_wave)
* supply currents drawn from the VIN and VDD sources
vin vin_node 0 0
iin vin_node 0 pwl(0 1n 20u 1n 20.1u 20n 40u 20n 40.1u 1n)
vdd vdd_node 0 0
idd vdd_node 0 pwl(0 0.5n 20u 0.5n 20.1u 0.2n 40u 0.2n 40.1u 0.5n)

* power-up: held copy falls through 0.18 V at 590 us and bumps to 20 mV at 5 ms,
* fast copy peaks at 40 mV, slow copy at 30 mV
vheld_wave held_wave 0 pwl(0 1.8 0.5m 1.8 0.6m 0 5m 0 5.1m 20m 5.2m 1m)
bout_held out_held 0 v = shape == 1 ? 1.8 : v(held_wave)
vout_fast out_fast 0 pwl(0 0 60u 40m 200u 0.5m)
voutb_fast outb_fast 0 pwl(0 0 110u 1.8)
vout_slow out_slow 0 pwl(0 0 2m 30m 6m 0.2m)
voutb_slow outb_slow 0 pwl(0 0 5m 1.8)

.control
set num_threads=1
let failures = 0

* every run comes first, because a sourced measure replaces the current circuit
tran 1n 60u 0 1n
set plot_1 = $curplot
tran 100n 10m 0 1u
set plot_2 = $curplot
alterparam shape=1
reset
tran 1n 60u 0 1n
set plot_3 = $curplot
tran 100n 10m 0 1u
set plot_4 = $curplot
setplot new
set plot_empty = $curplot

* switching
setplot $plot_1
let tstop = 60u
source $ROOT/benches/blocks/ls_measure.sp
if ls_ok = 0
  echo "fail: good switching rejected"
  let failures = failures + 1
else
  if abs(ls_out_rise_ns - 30) > 0.05 | abs(ls_out_fall_ns - 5) > 0.05
    echo "fail: OUT delays"
    let failures = failures + 1
  end
  if abs(ls_outb_fall_ns - 3.982) > 0.05 | abs(ls_outb_rise_ns - 19.989) > 0.05
    echo "fail: OUTB delays"
    let failures = failures + 1
  end
  if abs(ls_idle_in_low_na - 1.5) > 0.01 | abs(ls_idle_in_high_na - 20.2) > 0.1
    echo "fail: idle currents"
    let failures = failures + 1
  end
  if abs(ls_outb_high_drop_mv - 10) > 0.1 | abs(ls_out_low_mv - 3) > 0.1 | abs(ls_outb_low_mv - 2) > 0.1
    echo "fail: output levels"
    let failures = failures + 1
  end
end
let tstop = 120u
source $ROOT/benches/blocks/ls_measure.sp
if ls_ok = 1
  echo "fail: short transient accepted"
  let failures = failures + 1
end

* power-up
setplot $plot_2
let tstop = 10m
source $ROOT/benches/blocks/ls_powerup_measure.sp
if ls_powerup_ok = 0
  echo "fail: good power-up rejected"
  let failures = failures + 1
else
  if abs(ls_nolv_recover_us - 590) > 2
    echo "fail: recovery time"
    let failures = failures + 1
  end
  if abs(ls_nolv_out_max_late_mv - 20) > 0.1 | abs(ls_nolv_out_end_mv - 1) > 0.05
    echo "fail: held copy levels"
    let failures = failures + 1
  end
  if abs(ls_ramp_fast_out_max_mv - 40) > 0.4 | abs(ls_ramp_slow_out_max_mv - 30) > 0.3
    echo "fail: ramp peaks"
    let failures = failures + 1
  end
  if abs(ls_ramp_fast_outb_end_v - 1.8) > 0.01 | abs(ls_ramp_slow_out_end_mv - 0.2) > 0.02
    echo "fail: ramp end levels"
    let failures = failures + 1
  end
end

* OUTB stuck, and the held copy stuck high
setplot $plot_3
let tstop = 60u
source $ROOT/benches/blocks/ls_measure.sp
if ls_ok = 1
  echo "fail: missing OUTB edge accepted"
  let failures = failures + 1
end
setplot $plot_4
let tstop = 10m
source $ROOT/benches/blocks/ls_powerup_measure.sp
if ls_powerup_ok = 1
  echo "fail: stuck held copy accepted"
  let failures = failures + 1
end

* no inputs at all
setplot $plot_empty
let tstop = 60u
source $ROOT/benches/blocks/ls_measure.sp
if ls_ok = 1
  echo "fail: empty plot accepted"
  let failures = failures + 1
end
let tstop = 10m
source $ROOT/benches/blocks/ls_powerup_measure.sp
if ls_powerup_ok = 1
  echo "fail: empty plot accepted by the power-up measure"
  let failures = failures + 1
end

print failures
if failures > 0
  quit 1
end
echo "ls_measure_test passed"
.endc
.end
