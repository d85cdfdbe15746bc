hazwake_dis discharge measurement, sourced by dis.sp after its transient
.control
* inputs: v(en) v(vout) v(en_hvb) i(vsense) v(par_vlogic) v(par_vdd), tstop
let dis_ok = 1
if time[length(time)-1] < 0.999*tstop
  echo "error: transient stopped early"
  let dis_ok = 0
end
let half_in = v(par_vlogic)[0]/2
let half_vin = v(par_vdd)[0]/2

* a failed measure keeps the -1e30 it starts from
let en_fall = -1e30
let discharge = -1e30
let gate_rise = -1e30
let vout_before = -1e30
let peak = -1e30
meas tran en_fall when v(en)=$&half_in fall=1
meas tran discharge when v(vout)=12m fall=1
meas tran gate_rise when v(en_hvb)=$&half_vin rise=1
meas tran vout_before find v(vout) at=9.9u
meas tran peak max i(vsense) from=10u to=$&tstop
if en_fall = -1e30 | discharge = -1e30 | gate_rise = -1e30 | vout_before = -1e30 | peak = -1e30
  echo "error: a discharge measure failed"
  let dis_ok = 0
end

if dis_ok = 1
  let dis_time_to_12mv_us = 1e6*(discharge - en_fall)
  let dis_tau_us = 1e6*(discharge - en_fall)/ln(vout_before/12m)
  let dis_peak_ma = 1e3*peak
  let dis_gate_rise_ns = 1e9*(gate_rise - en_fall)
  print dis_time_to_12mv_us dis_tau_us dis_peak_ma dis_gate_rise_ns
end
.endc
