hazwake_psw isolation of release and READY while the sequencer's supply comes up
.include ../../spice/hazwake_psw.spice
.include ../../spice/hazwake_ls.spice
.param vlogic=1.2

vin vin_src 0 {vdd}
rvin vin_src vin 0.1
vvdd vdd_src 0 {vlogic}
rvdd vdd_src vdd 0.1

* EN rises at 1 us, pgood high, capless strap low
ven en_src 0 pwl(0 0 1u 0 1.002u {vlogic})
ren en_src en 50
vpgood pgood_src 0 {vlogic}
rpgood pgood_src pgood 50

xdut vdd 0 en pgood vdd_seq en_seq pgood_seq rel_core rdy_core release ready 0 capless_ls capless_seq hazwake_psw

* The sequencer's release and ready outputs are inverters on VDD_SEQ with
* their inputs grounded, so both are high as soon as the supply is, as flops
* that power up holding 1 before their reset acts.
xrel_core rel_core 0 vdd_seq 0 sg13g2_inv_1
xrdy_core rdy_core 0 vdd_seq 0 sg13g2_inv_1
cw_rel_core rel_core 0 5f
cw_rdy_core rdy_core 0 5f

* next stages: the release shifter and the READY pin
xls_lim release vdd vin 0 lim_hv lim_hvb hazwake_ls
cw_release release 0 10f
cready ready 0 20f
cw_ready ready 0 10f

vpar_vlogic par_vlogic 0 {vlogic}

.control
save v(par_vlogic) v(vin_src) v(en_seq) v(rdy_core) v(ready) v(lim_hv)
tran 1n 2u
let vlogic_value = v(par_vlogic)[0]
let seq_low = 0.1*vlogic_value

* the gates may open only once EN_SEQ has risen
let en_seq_up = -1
meas tran en_seq_up when v(en_seq)=$&seq_low rise=1
if en_seq_up < 0
  echo "Error: EN_SEQ never rises"
  quit 1
end

let ready_peak = -1e30
let lim_hv_peak = -1e30
let core_high = -1e30
meas tran ready_peak max v(ready) from=0 to=$&en_seq_up
meas tran lim_hv_peak max v(lim_hv) from=0 to=$&en_seq_up
meas tran core_high find v(rdy_core) at=$&en_seq_up
if ready_peak = -1e30 | lim_hv_peak = -1e30 | core_high = -1e30
  echo "Error: a measure failed"
  quit 1
end
if core_high < 0.9*vlogic_value
  echo "Error: the sequencer's outputs are not high when EN_SEQ rises"
  quit 1
end

let ready_peak_pct = 100*ready_peak/vlogic_value
let lim_hv_peak_pct = 100*lim_hv_peak/v(vin_src)[0]
let core_pct = 100*core_high/vlogic_value
print ready_peak_pct lim_hv_peak_pct core_pct
.endc
.end
