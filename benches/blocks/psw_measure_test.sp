known answers for the hazwake_psw measurement
* shape 0: VDD_SEQ rises 10 to 90% in 80 ns, 99 ns after EN, and sits 5 mV below VDD,
*          EN_SEQ rises 51 ns after VDD_SEQ is up and falls 4 ns after EN, the detector trips
*          at 75% of VDD, 3 nA and 2 mV at the end, RELEASE peaks at 30 mV after a 10 mV bump,
*          READY at 40 mV before a 15 mV bump, PGOOD_SEQ at 24 mV after EN falls
* shape 1: EN_SEQ never rises
.param shape=0
vpar_vlogic par_vlogic 0 1.2
vvdd vdd 0 1.2
ven en 0 pwl(0 0 2u 0 2.002u 1.2 12u 1.2 12.002u 0)
vseq vdd_seq 0 pwl(0 0 2.01u 0 2.11u 1.2 2.2u 1.195 12.1u 1.195 20u 2m 40u 2m)
ven_wave en_wave 0 pwl(0 0 2.15u 0 2.152u 1.2 12.004u 1.2 12.006u 0)
ben_seq en_seq 0 v = shape == 1 ? 0 : v(en_wave)
vrelease release 0 pwl(0 0 5u 0 5.1u 10m 5.2u 0 20u 0 20.1u 30m 20.2u 0)
vready ready 0 pwl(0 0 5u 0 5.1u 40m 5.2u 0 20u 0 20.1u 15m 20.2u 0)
vpgood_seq pgood_seq 0 pwl(0 0 2.2u 0 2.202u 1.2 12.003u 1.2 12.005u 0 20u 0 20.1u 24m 20.2u 0)

* ammeter, fed so that current flows into the block side
vsense_vdd sense_vdd 0 0
isupply 0 sense_vdd pwl(0 3n 2u 3n 2.1u 1u 12u 1u 12.1u 5n 34u 5n 35u 3n)

* detector output under the name the bench probes
.subckt detector_probe
vseq_down seq_down 0 pwl(0 1.2 2.08u 1.2 2.09u 0 12.1u 0 12.2u 1.2)
.ends detector_probe
xdut detector_probe

.control
set num_threads=1
let failures = 0

* every run comes first, because a sourced measure replaces the current circuit
tran 1n 40u 0 1n
set plot_1 = $curplot
alterparam shape=1
reset
tran 1n 40u 0 1n
set plot_2 = $curplot
setplot new
set plot_empty = $curplot

setplot $plot_1
let tstop = 40u
source $ROOT/benches/blocks/psw_measure.sp
if psw_ok = 0
  echo "fail: good waveforms rejected"
  let failures = failures + 1
else
  if abs(psw_seq_rise_ns - 80) > 0.5 | abs(psw_seq_up_ns - 99) > 0.5
    echo "fail: VDD_SEQ rise"
    let failures = failures + 1
  end
  if abs(psw_en_seq_delay_ns - 51) > 0.5 | abs(psw_en_seq_fall_ns - 4) > 0.1
    echo "fail: EN_SEQ delays"
    let failures = failures + 1
  end
  if abs(psw_trip_pct - 75) > 0.2
    echo "fail: detector trip"
    let failures = failures + 1
  end
  if abs(psw_drop_mv - 5) > 0.05 | abs(psw_off_vdd_na - 3) > 0.03 | abs(psw_seq_off_mv - 2) > 0.02
    echo "fail: drop, off current or VDD_SEQ at the end"
    let failures = failures + 1
  end
  if abs(psw_release_peak_pct - 2.5) > 0.02 | abs(psw_ready_peak_pct - 3.3333) > 0.02
    echo "fail: output peaks"
    let failures = failures + 1
  end
  if abs(psw_pgood_off_pct - 2) > 0.02
    echo "fail: PGOOD_SEQ after EN falls"
    let failures = failures + 1
  end
end
let tstop = 80u
source $ROOT/benches/blocks/psw_measure.sp
if psw_ok = 1
  echo "fail: short transient accepted"
  let failures = failures + 1
end

* EN_SEQ stuck low
setplot $plot_2
let tstop = 40u
source $ROOT/benches/blocks/psw_measure.sp
if psw_ok = 1
  echo "fail: missing EN_SEQ edge accepted"
  let failures = failures + 1
end

* no inputs at all
setplot $plot_empty
let tstop = 40u
source $ROOT/benches/blocks/psw_measure.sp
if psw_ok = 1
  echo "fail: empty plot accepted"
  let failures = failures + 1
end

print failures
if failures > 0
  quit 1
end
echo "psw_measure_test passed"
.endc
.end
