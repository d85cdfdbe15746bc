known answers for the hazwake_pgood measurement
* shape 0: PGOOD rises at PG = VREF + 5 mV and falls at VREF - 1 mV on the ramps,
*          300 ns and 450 ns after the steps, 0.75 and 0.5 uA from VIN, 20 and 10 nA from VDD,
*          0.4 nA when disabled, 2 and 3 mV on the disabled and no-VIN outputs, tail at most 1.2 V
* shape 1: PGOOD never rises
.param shape=0
vpar_vdd par_vdd 0 1.6
vpar_vlogic par_vlogic 0 1.2
vref vref 0 0.4
vpg pg 0 pwl(0 0.37 20u 0.37 620u 0.43 640u 0.43 1240u 0.37 1250u 0.37 1250.01u 0.38 1260u 0.38 1260.01u 0.42 1280u 0.42 1280.01u 0.38 1300u 0.38)
vwave wave 0 pwl(0 0 369.99u 0 370.01u 1.2 949.99u 1.2 950.01u 0 1260.295u 0 1260.315u 1.2 1280.445u 1.2 1280.465u 0)
bpgood pgood 0 v = shape == 1 ? 0 : v(wave)
vpgood_off pgood_off 0 pwl(0 0 700u 2m 1300u 0)
vpgood_none pgood_none 0 pwl(0 0 800u 3m 1300u 0)

* ammeters, fed so that current flows into the block side
vsense_vin sense_vin 0 0
isupply_vin 0 sense_vin pwl(0 0.5u 620u 0.5u 621u 0.75u 1240u 0.75u 1241u 0.5u)
vsense_vdd sense_vdd 0 0
isupply_vdd 0 sense_vdd pwl(0 10n 620u 10n 621u 20n 1240u 20n 1241u 10n)
vsense_vin_off sense_vin_off 0 0
ioff_vin 0 sense_vin_off 0.3n
vsense_vdd_off sense_vdd_off 0 0
ioff_vdd 0 sense_vdd_off 0.1n

* tail node under the name the bench probes
.subckt tail_probe
vtail tail 0 pwl(0 1.1 600u 1.2 1300u 1.1)
.ends tail_probe
xdut tail_probe

.control
set num_threads=1
let failures = 0

* every run comes first, because a sourced measure replaces the current circuit
tran 10n 1300u 0 100n
set plot_1 = $curplot
alterparam shape=1
reset
tran 10n 1300u 0 100n
set plot_2 = $curplot
setplot new
set plot_empty = $curplot

setplot $plot_1
let tstop = 1300u
source $ROOT/benches/blocks/pgood_measure.sp
if pgood_ok = 0
  echo "fail: good waveform rejected"
  let failures = failures + 1
else
  if abs(pg_rise_mv - 5) > 0.05 | abs(pg_fall_mv + 1) > 0.05 | abs(pg_hysteresis_mv - 6) > 0.05
    echo "fail: thresholds"
    let failures = failures + 1
  end
  if abs(pg_delay_rise_ns - 300) > 3 | abs(pg_delay_fall_ns - 450) > 4
    echo "fail: delays"
    let failures = failures + 1
  end
  if abs(pg_ivin_good_ua - 0.75) > 0.005 | abs(pg_ivin_low_ua - 0.5) > 0.005
    echo "fail: VIN current"
    let failures = failures + 1
  end
  if abs(pg_ivdd_good_na - 20) > 0.1 | abs(pg_ivdd_low_na - 10) > 0.1
    echo "fail: VDD current"
    let failures = failures + 1
  end
  if abs(pg_disabled_current_na - 0.4) > 0.004
    echo "fail: disabled current"
    let failures = failures + 1
  end
  if abs(pg_disabled_pgood_mv - 2) > 0.02 | abs(pg_novin_pgood_mv - 3) > 0.03
    echo "fail: disabled and no-VIN outputs"
    let failures = failures + 1
  end
  if abs(pg_tail_headroom_mv - 400) > 2
    echo "fail: tail headroom"
    let failures = failures + 1
  end
end
let tstop = 2600u
source $ROOT/benches/blocks/pgood_measure.sp
if pgood_ok = 1
  echo "fail: short transient accepted"
  let failures = failures + 1
end

setplot $plot_2
let tstop = 1300u
source $ROOT/benches/blocks/pgood_measure.sp
if pgood_ok = 1
  echo "fail: PGOOD stuck low accepted"
  let failures = failures + 1
end

setplot $plot_empty
let tstop = 1300u
source $ROOT/benches/blocks/pgood_measure.sp
if pgood_ok = 1
  echo "fail: empty plot accepted"
  let failures = failures + 1
end

print failures
if failures > 0
  quit 1
end
echo "pgood_measure_test passed"
.endc
.end
