core loop gain with the control levels driven from the bench
.include ../../spice/hazwake_bias.spice
.include ../../spice/hazwake_pass.spice
.include ../../spice/hazwake_drv.spice
.include ../../spice/hazwake_ea.spice
.include ../../spice/hazwake_ilim.spice
.include ../../spice/hazwake_div.spice
.param iload=1m
.option reltol=1e-4 method=gear

vsup vsup 0 {vdd}
rsup vsup vin 0.1
iibias 0 vbn 1u
ribias vbn 0 100meg
vref vref_s 0 0.4
rref vref_s vref 1k
ven en_hv 0 {vdd}
venb en_hvb 0 0
vlimb lim_hvb 0 0

xbias vbn vin 0 en_hv en_hvb vbp hazwake_bias
xpass vin gate sab_gate vout vcas sab slim hazwake_pass
xdrv vin gate eao v_cs en_hv 0 hazwake_drv
xea vin 0 vref fb eao vbp vbn gate sab_gate sab_ea en_hvb comp 0 vin hazwake_ea
xilim vin 0 slim v_cs vbp vbn lim_hvb en_hvb vcas hazwake_ilim
xdiv divtop pg fb 0 hazwake_div

* main loop broken at VOUT, adaptive path at the sense drain
vinj divtop brk dc 0 ac 1
lbrk brk vout 1p
vsab sab sab_ea dc 0
iinj 0 sab_ea dc 0 ac 0

cout vout nesr 1u
resr nesr nesl 10m
lesl nesl 0 1n
iload vout 0 {iload}

.nodeset v(vout)=1.2 v(fb)=0.4 v(gate)=1.0 v(eao)=0.6 v(v_cs)={vdd}
.control
foreach il 0 10u 100u 1m 2m 5m 10m 14m 20m
  alterparam iload = $il
  reset
  op
  print v(vout) v(eao) v(gate) v(v_cs) -i(vsup) i(vsab)
  ac dec 20 10 100meg
  let t = -v(vout)/v(divtop)
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  meas ac ugf when mag=1 fall=1
  meas ac phase find ph when mag=1 fall=1
  let pm = 180 + phase
  print pm
end
.endc
.end
