hazwake_dis wake bleed, path resistance and leakage
.include ../../spice/hazwake_ls.spice
.include ../../spice/hazwake_dis.spice

vin vin_src 0 {vdd}
rvin vin_src vin 0.1
vdd vdd_src 0 {vlogic}
rvdd vdd_src vdd 0.1

* enabled at the inrush level, then released, then disabled
ven en_src 0 pwl(0 {vlogic} 40u {vlogic} 40.002u 0)
ren en_src en 50
vrelease release_src 0 pwl(0 0 20u 0 20.002u {vlogic} 40u {vlogic} 40.002u 0)
rrelease release_src release 50
xls_en en vdd vin 0 en_hv en_hvb hazwake_ls
xls_lim release vdd vin 0 lim_hv lim_hvb hazwake_ls
cw_en_hv en_hv 0 20f
cw_en_hvb en_hvb 0 20f
cw_lim_hvb lim_hvb 0 20f

* VOUT held at 1.2 V by the bench
vhold hold_src 0 1.2
rhold hold_src vout 0.1
vsense vout vout_pin 0
xdut vout_pin en_hv en_hvb lim_hvb vin 0 hazwake_dis

* powered-down copy, VOUT at 0 V, controls as the disabled shifters leave them
vout_off off_src 0 0
roff off_src out_off 0.1
ven_off en_off 0 0
vlim_off lim_off 0 {vdd}
ven_offb en_offb_src 0 {vdd}
ren_offb en_offb_src en_offb 1k
xoff out_off en_off en_offb lim_off vin 0 hazwake_dis

.ic v(en_hv)={vdd} v(en_hvb)=0 v(lim_hv)=0 v(lim_hvb)={vdd}

.option reltol=1e-4 method=gear
.control
set num_threads=1
save i(vsense) i(vout_off) i(ven_off) i(vlim_off) i(ven_offb)
tran 10n 60u 0 100n uic
let tstop = 60u
source $ROOT/benches/blocks/dis_bleed_measure.sp
if dis_bleed_ok = 0
  quit 1
end
.endc
.end
