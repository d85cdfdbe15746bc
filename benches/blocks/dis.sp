hazwake_dis discharge of the output capacitor
.include ../../spice/hazwake_ls.spice
.include ../../spice/hazwake_dis.spice

vin vin_src 0 {vdd}
rvin vin_src vin 0.1
vdd vdd_src 0 {vlogic}
rvdd vdd_src vdd 0.1
ven en_src 0 pwl(0 {vlogic} 10u {vlogic} 10.002u 0)
ren en_src en 50

* enable and limit level shifters, release tied to EN
xls_en en vdd vin 0 en_hv en_hvb hazwake_ls
xls_lim en vdd vin 0 lim_hv lim_hvb hazwake_ls
cw_en_hv en_hv 0 20f
cw_en_hvb en_hvb 0 20f
cw_lim_hvb lim_hvb 0 20f

* output with the off-chip capacitor
xdut vout_pin en_hv en_hvb lim_hvb vin 0 hazwake_dis
vsense vout vout_pin 0
cout vout_esr 0 1u
resr vout_esr vout_esl 10m
lesl vout_esl vout 1n
.ic v(vout_esr)=1.2 v(vout_esl)=1.2 v(vout)=1.2
* the run starts from these states, because the operating point of this deck fails at ss_cold
.ic v(en_hv)={vdd} v(en_hvb)=0 v(lim_hv)={vdd} v(lim_hvb)=0

vpar_vlogic par_vlogic 0 {vlogic}
vpar_vdd par_vdd 0 {vdd}

.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(par_vlogic) v(par_vdd) v(en) v(vout) i(vsense) v(en_hvb)
tran 10n 1m 0 200n uic
let tstop = 1m
source $ROOT/benches/blocks/dis_measure.sp
if dis_ok = 0
  quit 1
end
.endc
.end
