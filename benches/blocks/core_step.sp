core loop wake-up with the control levels driven from the bench
.include ../../spice/hazwake_bias.spice
.include ../../spice/hazwake_pass.spice
.include ../../spice/hazwake_drv.spice
.include ../../spice/hazwake_ea.spice
.include ../../spice/hazwake_ilim.spice
.include ../../spice/hazwake_div.spice
.param iload=1m tlim=60u
.option reltol=1e-4 method=gear

vsup vsup 0 {vdd}
rsup vsup vin 0.1
iibias 0 vbn 1u
ribias vbn 0 100meg
vref vref_s 0 0.4
rref vref_s vref 1k

* control levels in the VIN domain, 2 ns edges
ven en_hv 0 pwl(0 0 2u 0 2.002u {vdd})
venb en_hvb 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vlim lim_hv 0 pwl(0 0 {tlim} 0 {tlim+2n} {vdd})
vlimb lim_hvb 0 pwl(0 {vdd} {tlim} {vdd} {tlim+2n} 0)

xbias vbn vin 0 en_hv en_hvb vbp hazwake_bias
xpass vin gate sab_gate vout vcas sab slim hazwake_pass
xdrv vin gate eao v_cs en_hv 0 hazwake_drv
xea vin 0 vref fb eao vbp vbn gate sab_gate sab en_hvb comp 0 vin hazwake_ea
xilim vin 0 slim v_cs vbp vbn lim_hvb en_hvb vcas hazwake_ilim
xdiv vout pg fb 0 hazwake_div

* output network and load
cout vout nesr 1u
resr nesr nesl 10m
lesl nesl 0 1n
iload vout 0 pwl(0 0 2u 0 3u 1m 70u 1m 71u 20m)

.control
save v(vout) v(gate) v(eao) v(v_cs) i(vsup) v(fb) v(xea.tail) v(sab)
tran 10n 100u
let iin = -i(vsup)
meas tran vpre avg v(vout) from=67u to=70u
meas tran vmin min v(vout) from=70u to=100u
let us = (vpre-vmin)*1000
print us
meas tran vout_end avg v(vout) from=95u to=100u
meas tran iin_peak max iin from=2u to=100u
meas tran eao_end avg v(eao) from=90u to=100u
meas tran gate_end avg v(gate) from=90u to=100u
meas tran t99 when v(vout)=1.188 cross=1
meas tran iin_30 find iin at=30u
meas tran vcs_30 find v(v_cs) at=30u
meas tran iin_end avg iin from=90u to=100u
.endc
.end
