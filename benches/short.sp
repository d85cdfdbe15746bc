hazwake_ldo wake-up into a 0.1 ohm short at the output
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param ten=2.25u vlogic=1.2 capless=0 cout=1u

.include supplies.sp
.include strap.sp

* enable and clock with 2 ns edges through 50 ohm
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vlogic})
ren en_s en 50
vclk clk_s 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

xdut vin vdd 0 vref ibias en clk capless vout ready hazwake_ldo
cready ready 0 20f

* the short, beside the output capacitor
vshort vout short 0
rshort short 0 0.1

.control
save v(vout) i(vvin) i(vshort) v(xdut.xcore.lim_hv) v(ready) v(xdut.xcore.cl_hv)
tran 20n 40u
let iin = -i(vvin)
let iin_peak = -1
let ishort_end = -1
let lim_hv_peak = -1
let ready_peak = -1
meas tran iin_peak max iin from=2u to=40u
meas tran ishort_end avg i(vshort) from=30u to=40u
meas tran lim_hv_peak max v(xdut.xcore.lim_hv) from=0 to=40u
meas tran ready_peak max v(ready) from=0 to=40u
if iin_peak < 0 or ishort_end < 0 or lim_hv_peak < 0 or ready_peak < 0
  echo "Error: a measure failed"
  quit 1
end
let strap_end = -1
meas tran strap_end avg v(xdut.xcore.cl_hv) from=30u to=40u
if abs(strap_end - strap_level) > strap_band
  echo "Error: capless strap at $&strap_end V with EN high, not the mode of the run"
  quit 1
end

* the short holds pgood low, so the limit stays at the inrush level
let iin_peak_ma = iin_peak*1e3
let ishort_end_ma = ishort_end*1e3
print iin_peak_ma ishort_end_ma lim_hv_peak ready_peak
.endc
.end
