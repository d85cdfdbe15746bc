hazwake_ls power-up measurement, sourced by ls_powerup.sp after its transient
.control
* inputs: v(out_held) v(out_fast) v(outb_fast) v(out_slow) v(outb_slow) v(par_vdd), tstop
let ls_powerup_ok = 1
if time[length(time)-1] < 0.999*tstop
  echo "error: transient stopped early"
  let ls_powerup_ok = 0
end
let tenth = v(par_vdd)[0]/10

* a failed measure keeps the -1e30 it starts from
let recover = -1e30
let held_max_late = -1e30
let held_end = -1e30
let fast_max = -1e30
let fast_end = -1e30
let fastb_end = -1e30
let slow_max = -1e30
let slow_end = -1e30
let slowb_end = -1e30
meas tran recover when v(out_held)=$&tenth fall=1
meas tran held_max_late max v(out_held) from=1m to=$&tstop
meas tran held_end find v(out_held) at=$&tstop
meas tran fast_max max v(out_fast)
meas tran fast_end find v(out_fast) at=$&tstop
meas tran fastb_end find v(outb_fast) at=$&tstop
meas tran slow_max max v(out_slow)
meas tran slow_end find v(out_slow) at=$&tstop
meas tran slowb_end find v(outb_slow) at=$&tstop
if recover = -1e30
  echo "error: OUT of the held copy never fell"
  let ls_powerup_ok = 0
end
if held_max_late = -1e30 | held_end = -1e30 | fast_max = -1e30 | fast_end = -1e30 | fastb_end = -1e30
  echo "error: a power-up measure failed"
  let ls_powerup_ok = 0
end
if slow_max = -1e30 | slow_end = -1e30 | slowb_end = -1e30
  echo "error: a power-up measure failed"
  let ls_powerup_ok = 0
end

if ls_powerup_ok = 1
  let ls_nolv_recover_us = 1e6*recover
  let ls_nolv_out_max_late_mv = 1e3*held_max_late
  let ls_nolv_out_end_mv = 1e3*held_end
  let ls_ramp_fast_out_max_mv = 1e3*fast_max
  let ls_ramp_fast_out_end_mv = 1e3*fast_end
  let ls_ramp_fast_outb_end_v = fastb_end
  let ls_ramp_slow_out_max_mv = 1e3*slow_max
  let ls_ramp_slow_out_end_mv = 1e3*slow_end
  let ls_ramp_slow_outb_end_v = slowb_end
  print ls_nolv_recover_us ls_nolv_out_max_late_mv ls_nolv_out_end_mv
  print ls_ramp_fast_out_max_mv ls_ramp_fast_out_end_mv ls_ramp_fast_outb_end_v
  print ls_ramp_slow_out_max_mv ls_ramp_slow_out_end_mv ls_ramp_slow_outb_end_v
end
.endc
