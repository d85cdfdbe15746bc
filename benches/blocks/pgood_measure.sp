hazwake_pgood measurement, sourced by pgood.sp after its transient
.control
* inputs: v(pg) v(vref) v(pgood) v(pgood_off) v(pgood_none) v(xdut.tail) v(par_vdd) v(par_vlogic),
* i(vsense_vin) i(vsense_vdd) i(vsense_vin_off) i(vsense_vdd_off), tstop
* PG ramps up from 20 to 620 us and down from 640 to 1240 us, then steps across VREF at 1260 and 1280 us
let pgood_ok = 1
if time[length(time)-1] < 0.999*tstop
  echo "error: transient stopped early"
  let pgood_ok = 0
end
let half = v(par_vlogic)[0]/2
let vref_value = v(vref)[0]

* a failed measure keeps the -1e30 it starts from
let t_up = -1e30
let t_down = -1e30
let delay_rise = -1e30
let delay_fall = -1e30
meas tran t_up when v(pgood)=$&half rise=1
meas tran t_down when v(pgood)=$&half fall=1
meas tran delay_rise trig v(pg) val=$&vref_value td=1255u rise=1 targ v(pgood) val=$&half td=1255u rise=1
meas tran delay_fall trig v(pg) val=$&vref_value td=1255u fall=1 targ v(pgood) val=$&half td=1255u fall=1
if t_up = -1e30 | t_down = -1e30 | delay_rise = -1e30 | delay_fall = -1e30
  echo "error: PGOOD missed an edge"
  let pgood_ok = 0
end

let pg_up = -1e30
let pg_down = -1e30
let tail_max = -1e30
let ivin_high = -1e30
let ivin_low = -1e30
let ivdd_high = -1e30
let ivdd_low = -1e30
let off_max = -1e30
let none_max = -1e30
let ivin_off = -1e30
let ivdd_off = -1e30
if pgood_ok = 1
  meas tran pg_up find v(pg) at=$&t_up
  meas tran pg_down find v(pg) at=$&t_down
end
meas tran tail_max max v(xdut.tail) from=20u to=1240u
meas tran ivin_high avg i(vsense_vin) from=625u to=635u
meas tran ivin_low avg i(vsense_vin) from=1242u to=1249u
meas tran ivdd_high avg i(vsense_vdd) from=625u to=635u
meas tran ivdd_low avg i(vsense_vdd) from=1242u to=1249u
meas tran off_max max v(pgood_off) from=10u to=$&tstop
meas tran none_max max v(pgood_none) from=10u to=$&tstop
meas tran ivin_off avg i(vsense_vin_off) from=1200u to=$&tstop
meas tran ivdd_off avg i(vsense_vdd_off) from=1200u to=$&tstop
if pg_up = -1e30 | pg_down = -1e30 | tail_max = -1e30
  echo "error: a threshold measure failed"
  let pgood_ok = 0
end
if ivin_high = -1e30 | ivin_low = -1e30 | ivdd_high = -1e30 | ivdd_low = -1e30
  echo "error: a supply current measure failed"
  let pgood_ok = 0
end
if off_max = -1e30 | none_max = -1e30 | ivin_off = -1e30 | ivdd_off = -1e30
  echo "error: a disabled or no-VIN measure failed"
  let pgood_ok = 0
end

* ammeter currents are positive into the block
if pgood_ok = 1
  let pg_rise_mv = 1e3*(pg_up - vref_value)
  let pg_fall_mv = 1e3*(pg_down - vref_value)
  let pg_hysteresis_mv = 1e3*(pg_up - pg_down)
  let pg_delay_rise_ns = 1e9*delay_rise
  let pg_delay_fall_ns = 1e9*delay_fall
  let pg_ivin_good_ua = 1e6*ivin_high
  let pg_ivin_low_ua = 1e6*ivin_low
  let pg_ivdd_good_na = 1e9*ivdd_high
  let pg_ivdd_low_na = 1e9*ivdd_low
  let pg_disabled_pgood_mv = 1e3*off_max
  let pg_disabled_current_na = 1e9*(ivin_off + ivdd_off)
  let pg_novin_pgood_mv = 1e3*none_max
  let pg_tail_headroom_mv = 1e3*(v(par_vdd)[0] - tail_max)
  print pg_rise_mv pg_fall_mv pg_hysteresis_mv pg_delay_rise_ns pg_delay_fall_ns
  print pg_ivin_good_ua pg_ivin_low_ua pg_ivdd_good_na pg_ivdd_low_na
  print pg_disabled_pgood_mv pg_disabled_current_na pg_novin_pgood_mv pg_tail_headroom_mv
end
.endc
