hazwake_ldo release and READY held low while the sequencer's supply comes up
.include ../spice/hazwake_ldo.spice
.include ../build/hazwake_seq.spice
.param vlogic=1.2 capless=0 cout=1u
.include supplies.sp

* EN rises at 1 us, clock held
ven en_s 0 pwl(0 0 1u 0 1.002u {vlogic})
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

xdut vin vdd 0 vref ibias en clk capless vout ready hazwake_ldo
cready ready 0 20f

* The sequencer's supply starts at 0 V with the release and ready flops
* holding 1 in their slave latches (net5 high, net2 low in sg13g2_dfrbpq_1),
* the worst state they can power up in.
.ic v(xdut.xcore.vdd_seq)=0
.ic v(xdut.xcore.xseq.xrelease.net5)={vlogic} v(xdut.xcore.xseq.xrelease.net2)=0
.ic v(xdut.xcore.xseq.xready.net5)={vlogic} v(xdut.xcore.xseq.xready.net2)=0

.control
save v(vin_s) v(vdd_s) v(ready) v(xdut.xcore.lim_hv) v(xdut.xcore.rel_core) v(xdut.xcore.rdy_core)
tran 10n 3u
let ready_peak = -1e30
let lim_hv_peak = -1e30
let rel_core_peak = -1e30
let rdy_core_peak = -1e30
meas tran ready_peak max v(ready) from=0 to=3u
meas tran lim_hv_peak max v(xdut.xcore.lim_hv) from=0 to=3u
meas tran rel_core_peak max v(xdut.xcore.rel_core) from=0 to=3u
meas tran rdy_core_peak max v(xdut.xcore.rdy_core) from=0 to=3u
if ready_peak = -1e30 | lim_hv_peak = -1e30 | rel_core_peak = -1e30 | rdy_core_peak = -1e30
  echo "Error: a measure failed"
  quit 1
end

* shares of the supplies; the last two are the flops' own outputs before isolation
let ready_peak_pct = 100*ready_peak/v(vdd_s)[0]
let lim_hv_peak_pct = 100*lim_hv_peak/v(vin_s)[0]
let rel_core_peak_pct = 100*rel_core_peak/v(vdd_s)[0]
let rdy_core_peak_pct = 100*rdy_core_peak/v(vdd_s)[0]
print ready_peak_pct lim_hv_peak_pct rel_core_peak_pct rdy_core_peak_pct
.endc
.end
