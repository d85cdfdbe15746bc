*ng_script
* hazwake_seq release and READY measurement, sourced by seq_event.sp after its transient.
* It is a script and not a deck, so sourcing it keeps the current circuit.
* inputs: v(en) v(pgood) v(release) v(ready) v(par_vlogic), tstop
* clock edges at 0.5 us plus whole microseconds; EN rises at 0.2 us and is low from 75.2 to 76.2 us,
* pgood is high from 10 to 75.7 us, from 100.2 to 110.2 us and from 150 us
let seq_event_ok = 1
if time[length(time)-1] < 0.999*tstop
  echo "error: transient stopped early"
  let seq_event_ok = 0
end
let half = v(par_vlogic)[0]/2
let low = 0.1*v(par_vlogic)[0]
let high = 0.9*v(par_vlogic)[0]

* a failed measure keeps the -1e30 it starts from
let release_rise = -1e30
let ready_rise = -1e30
let en_fall = -1e30
let release_fall = -1e30
let ready_fall = -1e30
let pgood_late = -1e30
let release_late = -1e30
let ready_late = -1e30
meas tran release_rise when v(release)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1
meas tran release_fall when v(release)=$&half fall=1
meas tran ready_fall when v(ready)=$&half fall=1
meas tran pgood_late when v(pgood)=$&half rise=3
meas tran release_late when v(release)=$&half rise=2
meas tran ready_late when v(ready)=$&half rise=2
if release_rise = -1e30 | ready_rise = -1e30 | en_fall = -1e30 | release_fall = -1e30 | ready_fall = -1e30
  echo "error: release or READY missed an edge of the first wake-up"
  let seq_event_ok = 0
end
if pgood_late = -1e30 | release_late = -1e30 | ready_late = -1e30
  echo "error: release or READY missed an edge after the late pgood"
  let seq_event_ok = 0
end

let release_early = -1e30
let ready_early = -1e30
let release_restart = -1e30
let ready_restart = -1e30
let release_end = -1e30
let ready_end = -1e30
meas tran release_early max v(release) from=10n to=73u
meas tran ready_early max v(ready) from=10n to=74u
meas tran release_restart max v(release) from=76u to=152u
meas tran ready_restart max v(ready) from=76u to=191u
meas tran release_end min v(release) from=153u to=$&tstop
meas tran ready_end min v(ready) from=192u to=$&tstop
if release_early = -1e30 | ready_early = -1e30 | release_restart = -1e30 | ready_restart = -1e30
  echo "error: a level measure failed"
  let seq_event_ok = 0
end
if release_end = -1e30 | ready_end = -1e30
  echo "error: an end level measure failed"
  let seq_event_ok = 0
end

if seq_event_ok = 1
  let seq_release_pgood_early_us = 1e6*release_rise
  let seq_ready_pgood_early_us = 1e6*ready_rise
  let seq_reset_release_ns = 1e9*(release_fall - en_fall)
  let seq_reset_ready_ns = 1e9*(ready_fall - en_fall)
  let seq_restart_release_max_mv = 1e3*release_restart
  let seq_restart_ready_max_mv = 1e3*ready_restart
  let seq_release_pgood_late_us = 1e6*release_late
  let seq_release_after_pgood_us = 1e6*(release_late - pgood_late)
  let seq_ready_after_pgood_us = 1e6*(ready_late - pgood_late)
  print seq_release_pgood_early_us seq_ready_pgood_early_us seq_reset_release_ns seq_reset_ready_ns
  print seq_restart_release_max_mv seq_restart_ready_max_mv
  print seq_release_pgood_late_us seq_release_after_pgood_us seq_ready_after_pgood_us

  * release at edge 74 after EN, READY one edge later; both low within 100 ns of EN
  * falling; nothing in the restarted count, although pgood is high for ten edges of it;
  * release on the third edge after the late pgood and READY on the 42nd
  let failures = 0
  if release_early > low | ready_early > low
    echo "error: release or READY high before the count"
    let failures = failures + 1
  end
  if abs(release_rise - 73.5u) > 0.2u | abs(ready_rise - 74.5u) > 0.2u
    echo "error: release or READY off its edge with pgood early"
    let failures = failures + 1
  end
  if release_fall < en_fall | release_fall > en_fall + 100n | ready_fall < en_fall | ready_fall > en_fall + 100n
    echo "error: EN low did not clear release and READY at once"
    let failures = failures + 1
  end
  if release_restart > low | ready_restart > low
    echo "error: release or READY high in the restarted count"
    let failures = failures + 1
  end
  if abs(release_late - pgood_late - 2.5u) > 0.2u | abs(ready_late - pgood_late - 41.5u) > 0.2u
    echo "error: release or READY off its edge after the late pgood"
    let failures = failures + 1
  end
  if release_end < high | ready_end < high
    echo "error: release or READY low at the end"
    let failures = failures + 1
  end
  if failures > 0
    let seq_event_ok = 0
  end
end
let seq_event_failures = 1 - seq_event_ok
print seq_event_failures
