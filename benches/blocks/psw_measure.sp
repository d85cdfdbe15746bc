hazwake_psw measurement, sourced by psw.sp after its transient
.control
* inputs: v(par_vlogic) v(en) v(vdd) v(vdd_seq) v(en_seq) v(pgood_seq) v(release) v(ready)
* v(xdut.seq_down) i(vsense_vdd), tstop
* EN rises at 2 us and falls at 12 us
let psw_ok = 1
if time[length(time)-1] < 0.999*tstop
  echo "error: transient stopped early"
  let psw_ok = 0
end
let vlogic_value = v(par_vlogic)[0]
let half = vlogic_value/2
let seq_low = 0.1*vlogic_value
let seq_up = 0.9*vlogic_value
let off_from = tstop - 4u
let end_at = tstop - 0.1u

* a failed measure keeps the -1e30 it starts from
let seq_rise = -1e30
let seq_up_delay = -1e30
let en_seq_delay = -1e30
let en_seq_fall = -1e30
let t_trip = -1e30
meas tran seq_rise trig v(vdd_seq) val=$&seq_low rise=1 targ v(vdd_seq) val=$&seq_up rise=1
meas tran seq_up_delay trig v(en) val=$&half rise=1 targ v(vdd_seq) val=$&seq_up rise=1
meas tran en_seq_delay trig v(vdd_seq) val=$&seq_up rise=1 targ v(en_seq) val=$&half rise=1
meas tran en_seq_fall trig v(en) val=$&half fall=1 targ v(en_seq) val=$&half fall=1
meas tran t_trip when v(xdut.seq_down)=$&half fall=1
if seq_rise = -1e30 | seq_up_delay = -1e30 | en_seq_delay = -1e30 | en_seq_fall = -1e30 | t_trip = -1e30
  echo "error: an edge of VDD_SEQ, EN_SEQ or the supply detector is missing"
  let psw_ok = 0
end

let trip = -1e30
let drop = -1e30
let ioff = -1e30
let seq_end = -1e30
let release_peak = -1e30
let ready_peak = -1e30
let pgood_off_peak = -1e30
if psw_ok = 1
  meas tran trip find v(vdd_seq) at=$&t_trip
end
let difference = v(vdd) - v(vdd_seq)
meas tran drop avg difference from=11u to=11.9u
meas tran ioff avg i(vsense_vdd) from=$&off_from to=$&tstop
meas tran seq_end find v(vdd_seq) at=$&end_at
meas tran release_peak max v(release) from=0 to=$&tstop
meas tran ready_peak max v(ready) from=0 to=$&tstop
meas tran pgood_off_peak max v(pgood_seq) from=12.1u to=$&tstop
if trip = -1e30 | drop = -1e30 | ioff = -1e30 | seq_end = -1e30 | release_peak = -1e30 | ready_peak = -1e30 | pgood_off_peak = -1e30
  echo "error: a level or current measure failed"
  let psw_ok = 0
end

* the ammeter current is positive into the block
if psw_ok = 1
  let psw_seq_rise_ns = 1e9*seq_rise
  let psw_seq_up_ns = 1e9*seq_up_delay
  let psw_en_seq_delay_ns = 1e9*en_seq_delay
  let psw_en_seq_fall_ns = 1e9*en_seq_fall
  let psw_trip_pct = 100*trip/vlogic_value
  let psw_drop_mv = 1e3*drop
  let psw_off_vdd_na = 1e9*ioff
  let psw_seq_off_mv = 1e3*seq_end
  let psw_release_peak_pct = 100*release_peak/vlogic_value
  let psw_ready_peak_pct = 100*ready_peak/vlogic_value
  let psw_pgood_off_pct = 100*pgood_off_peak/vlogic_value
  print psw_seq_rise_ns psw_seq_up_ns psw_en_seq_delay_ns psw_en_seq_fall_ns psw_trip_pct
  print psw_drop_mv psw_off_vdd_na psw_seq_off_mv psw_release_peak_pct psw_ready_peak_pct psw_pgood_off_pct
end
.endc
