hazwake_ldo wake-up at 1 mA with EN low for one clock in the middle of the ramp
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param ten=2.25u tlow=20u rload=1.2k vlogic=1.2 capless=0 cout=1u

.include supplies.sp

* EN rises, falls 20 us later while VOUT ramps, and rises again one clock later
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vlogic} {ten+tlow} {vlogic} {ten+tlow+2n} 0 {ten+tlow+1u} 0 {ten+tlow+1u+2n} {vlogic})
ren en_s en 50
vclk clk_s 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

xdut vin vdd 0 vref ibias en clk capless vout ready hazwake_ldo

* load and the READY input it drives
rload vout 0 {rload}
cready ready 0 20f

* restart time, for the control section
vpar_restart par_restart 0 {ten+tlow+1u}

.control
save v(en) v(vout) v(ready) i(vvin) v(vin) v(xdut.xcore.lim_hv) v(par_restart)
tran 100n 115u
let restart = v(par_restart)[0]
let restart_end = restart + 60u

* The restart must come at the inrush level: release stays low for the
* count after it, and the VIN current stays within the limit.
let lim_hv_peak = -1
let vin_end = -1
meas tran lim_hv_peak max v(xdut.xcore.lim_hv) from=$&restart to=$&restart_end
meas tran vin_end avg v(vin) from=105u to=115u
if lim_hv_peak < 0 or vin_end < 0
  echo "Error: a measure failed"
  quit 1
end
let restart_lim_hv_pct = 100*lim_hv_peak/vin_end
print restart_lim_hv_pct

let iin = -i(vvin)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.dat v(en) v(vout) v(ready) iin
.endc
.end
