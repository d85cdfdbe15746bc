hazwake_ls switching measurement, sourced by ls.sp after its transient
.control
* inputs: v(in) v(out) v(outb) i(vin) i(vdd) v(par_vdd) v(par_vlogic), tstop
* IN rises at 20 us and falls at 40 us
let ls_ok = 1
if time[length(time)-1] < 0.999*tstop
  echo "error: transient stopped early"
  let ls_ok = 0
end
let half_in = v(par_vlogic)[0]/2
let half_out = v(par_vdd)[0]/2

* a failed measure keeps the -1e30 it starts from
let delay_rise = -1e30
let delay_fall = -1e30
let delay_outb_fall = -1e30
let delay_outb_rise = -1e30
let ivin_low = -1e30
let ivdd_low = -1e30
let ivin_high = -1e30
let ivdd_high = -1e30
let out_high = -1e30
let outb_high = -1e30
let out_low = -1e30
let outb_low = -1e30
meas tran delay_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran delay_fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran delay_outb_fall trig v(in) val=$&half_in rise=1 targ v(outb) val=$&half_out fall=1
meas tran delay_outb_rise trig v(in) val=$&half_in fall=1 targ v(outb) val=$&half_out rise=1
meas tran ivin_low avg i(vin) from=15u to=19.9u
meas tran ivdd_low avg i(vdd) from=15u to=19.9u
meas tran ivin_high avg i(vin) from=35u to=39.9u
meas tran ivdd_high avg i(vdd) from=35u to=39.9u
meas tran out_high find v(out) at=39.9u
meas tran outb_high find v(outb) at=19.9u
meas tran out_low find v(out) at=59.9u
meas tran outb_low find v(outb) at=39.9u
if delay_rise = -1e30 | delay_fall = -1e30 | delay_outb_fall = -1e30 | delay_outb_rise = -1e30
  echo "error: an output edge is missing"
  let ls_ok = 0
end
if ivin_low = -1e30 | ivdd_low = -1e30 | ivin_high = -1e30 | ivdd_high = -1e30
  echo "error: an idle current measure failed"
  let ls_ok = 0
end
if out_high = -1e30 | outb_high = -1e30 | out_low = -1e30 | outb_low = -1e30
  echo "error: an output level measure failed"
  let ls_ok = 0
end

* source currents are negative when they feed the block
if ls_ok = 1
  let ls_out_rise_ns = 1e9*delay_rise
  let ls_out_fall_ns = 1e9*delay_fall
  let ls_outb_rise_ns = 1e9*delay_outb_rise
  let ls_outb_fall_ns = 1e9*delay_outb_fall
  let ls_idle_in_low_na = -1e9*(ivin_low + ivdd_low)
  let ls_idle_in_high_na = -1e9*(ivin_high + ivdd_high)
  let ls_out_high_drop_mv = 1e3*(v(par_vdd)[0] - out_high)
  let ls_outb_high_drop_mv = 1e3*(v(par_vdd)[0] - outb_high)
  let ls_out_low_mv = 1e3*out_low
  let ls_outb_low_mv = 1e3*outb_low
  print ls_out_rise_ns ls_out_fall_ns ls_outb_rise_ns ls_outb_fall_ns
  print ls_idle_in_low_na ls_idle_in_high_na
  print ls_out_high_drop_mv ls_outb_high_drop_mv ls_out_low_mv ls_outb_low_mv
end
.endc
