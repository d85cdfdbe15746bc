hazwake_dis bleed and leakage measurement, sourced by dis_bleed.sp after its transient
.control
* inputs: i(vsense) i(vout_off) i(ven_off) i(vlim_off) i(ven_offb), tstop
* windows: bleed 15 to 19.9 us, released 35 to 39.9 us, disabled 55 to 59.9 us
let dis_bleed_ok = 1
if time[length(time)-1] < 0.999*tstop
  echo "error: transient stopped early"
  let dis_bleed_ok = 0
end

* a failed measure keeps the -1e30 it starts from
let ibleed = -1e30
let irelease = -1e30
let idisable = -1e30
let ioff_vout = -1e30
let ioff_en = -1e30
let ioff_lim = -1e30
let ioff_enb = -1e30
meas tran ibleed avg i(vsense) from=15u to=19.9u
meas tran irelease avg i(vsense) from=35u to=39.9u
meas tran idisable avg i(vsense) from=55u to=59.9u
meas tran ioff_vout avg i(vout_off) from=55u to=59.9u
meas tran ioff_en avg i(ven_off) from=55u to=59.9u
meas tran ioff_lim avg i(vlim_off) from=55u to=59.9u
meas tran ioff_enb avg i(ven_offb) from=55u to=59.9u
if ibleed = -1e30 | irelease = -1e30 | idisable = -1e30 | ioff_vout = -1e30 | ioff_en = -1e30 | ioff_lim = -1e30 | ioff_enb = -1e30
  echo "error: a bleed or leakage measure failed"
  let dis_bleed_ok = 0
end

* source currents are negative when they feed the block
if dis_bleed_ok = 1
  let dis_bleed_ma = 1e3*ibleed
  let dis_released_na = 1e9*irelease
  let dis_path_ohm = 1.2/idisable
  let dis_powerdown_leak_na = -1e9*(ioff_vout + ioff_en + ioff_lim + ioff_enb)
  print dis_bleed_ma dis_released_na dis_path_ohm dis_powerdown_leak_na
end
.endc
