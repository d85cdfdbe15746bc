known answers for the hazwake_seq release and READY measurement
* shape 0: release at 73.501 us, READY at 74.501 us, both cleared 4 and 9 ns after EN falls,
*          release 2.5 us and READY 41.5 us after the late pgood
* shape 1: release and READY swapped
* shape 2: the count not restarted, release rises while pgood is high at 102.5 us
* shape 3: release never rises
* shape 4: READY one clock late after the late pgood
* shape 5: EN low leaves release and READY high for 4.8 us
* shape 6: release at the count with pgood still low, as without the pgood gate
* shape 7: release at 0.3 V, under the threshold, while pgood is high in the restarted count
.param shape=0
vpar_vlogic par_vlogic 0 1.2
ven en 0 pwl(0 0 0.2u 0 0.202u 1.2 75.2u 1.2 75.202u 0 76.2u 0 76.202u 1.2)
vpgood pgood 0 pwl(0 0 10u 0 10.002u 1.2 75.7u 1.2 75.702u 0 100.2u 0 100.202u 1.2
+ 110.2u 1.2 110.202u 0 150u 0 150.002u 1.2)

vrelease_good release_good 0 pwl(0 0 73.5u 0 73.502u 1.2 75.204u 1.2 75.206u 0 152.5u 0 152.502u 1.2)
vready_good ready_good 0 pwl(0 0 74.5u 0 74.502u 1.2 75.209u 1.2 75.211u 0 191.5u 0 191.502u 1.2)
vrelease_norestart release_norestart 0 pwl(0 0 73.5u 0 73.502u 1.2 75.204u 1.2 75.206u 0 102.5u 0 102.502u 1.2)
vready_late ready_late 0 pwl(0 0 74.5u 0 74.502u 1.2 75.209u 1.2 75.211u 0 192.5u 0 192.502u 1.2)
vrelease_noreset release_noreset 0 pwl(0 0 73.5u 0 73.502u 1.2 80u 1.2 80.002u 0 152.5u 0 152.502u 1.2)
vready_noreset ready_noreset 0 pwl(0 0 74.5u 0 74.502u 1.2 80u 1.2 80.002u 0 191.5u 0 191.502u 1.2)
vrelease_count release_count 0 pwl(0 0 73.5u 0 73.502u 1.2 75.204u 1.2 75.206u 0 149.5u 0 149.502u 1.2)
vrelease_bump release_bump 0 pwl(0 0 73.5u 0 73.502u 1.2 75.204u 1.2 75.206u 0 102.5u 0 102.502u 0.3
+ 110.5u 0.3 110.502u 0 152.5u 0 152.502u 1.2)

* a shape is picked by distance, because ngspice reads shape == 3 as false after alterparam shape = 3
brelease release 0 v = (abs(shape) < 0.5) * v(release_good) + (abs(shape - 1) < 0.5) * v(ready_good)
+ + (abs(shape - 2) < 0.5) * v(release_norestart) + (abs(shape - 4) < 0.5) * v(release_good)
+ + (abs(shape - 5) < 0.5) * v(release_noreset) + (abs(shape - 6) < 0.5) * v(release_count)
+ + (abs(shape - 7) < 0.5) * v(release_bump)
bready ready 0 v = (abs(shape) < 0.5) * v(ready_good) + (abs(shape - 1) < 0.5) * v(release_good)
+ + (abs(shape - 2) < 0.5) * v(ready_good) + (abs(shape - 3) < 0.5) * v(ready_good)
+ + (abs(shape - 4) < 0.5) * v(ready_late) + (abs(shape - 5) < 0.5) * v(ready_noreset)
+ + (abs(shape - 6) < 0.5) * v(ready_good) + (abs(shape - 7) < 0.5) * v(ready_good)

.control
set num_threads=1
let tstop = 250u

* vectors belong to one plot, so a failure is kept in a variable
tran 10n 250u
source $ROOT/benches/blocks/seq_event_measure.sp
if seq_event_ok = 0
  echo "fail: good waveforms rejected"
  set test_failed
else
  if abs(seq_release_pgood_early_us - 73.501) > 0.001 | abs(seq_ready_pgood_early_us - 74.501) > 0.001
    echo "fail: release and READY with pgood early"
    set test_failed
  end
  if abs(seq_reset_release_ns - 4) > 0.1 | abs(seq_reset_ready_ns - 9) > 0.1
    echo "fail: reset delays"
    set test_failed
  end
  if abs(seq_restart_release_max_mv) > 0.01 | abs(seq_restart_ready_max_mv) > 0.01
    echo "fail: levels in the restarted count"
    set test_failed
  end
  if abs(seq_release_pgood_late_us - 152.501) > 0.001 | abs(seq_release_after_pgood_us - 2.5) > 0.001
    echo "fail: release after the late pgood"
    set test_failed
  end
  if abs(seq_ready_after_pgood_us - 41.5) > 0.001
    echo "fail: READY after the late pgood"
    set test_failed
  end
end

let tstop = 500u
source $ROOT/benches/blocks/seq_event_measure.sp
if seq_event_ok = 1
  echo "fail: short transient accepted"
  set test_failed
end

foreach bad 1 2 3 4 5 6 7
  alterparam shape = $bad
  reset
  tran 10n 250u
  let tstop = 250u
  source $ROOT/benches/blocks/seq_event_measure.sp
  if seq_event_ok = 1
    echo "fail: shape $bad accepted"
    set test_failed
  end
end

setplot new
let tstop = 250u
source $ROOT/benches/blocks/seq_event_measure.sp
if seq_event_ok = 1
  echo "fail: empty plot accepted"
  set test_failed
end

if $?test_failed
  quit 1
end
echo "seq_event_measure_test passed"
.endc
.end
