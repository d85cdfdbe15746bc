hazwake_ldo wake-up with the sequencer clocked, 1 mA unless the load is changed
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param ten=2.25u rload=1.2k clock=1 vlogic=1.2 capless=0 cout=1u

* A 1 uF run stops 12 us after its own READY, 25 us at no load, where VOUT
* still creeps up by about 0.15 mV/us at READY, or at tstop, the latest (READY
* 88 us after EN at 20 mA). Capless runs end at tstop.
.param tstop={capless > 0.5 ? 40u : 120u}
.csparam tstop={tstop}
.csparam settle={capless > 0.5 ? 0 : (rload > 1e6 ? 25u : 12u)}
.csparam ready_level={vlogic/2}

.include supplies.sp

* enable and clock with 2 ns edges through 50 ohm, the clock held low with clock=0
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vlogic})
ren en_s en 50
vclk clk_s 0 pulse(0 {clock*vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 50

* mode strap, low for the 1 uF output and high with capless=1
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

xdut vin vdd 0 vref ibias en clk capless vout ready hazwake_ldo

* load and the READY input it drives
rload vout 0 {rload}
cready ready 0 20f

.control
save v(en) v(vout) v(ready) i(vvin) v(xdut.xcore.gate) v(xdut.xcore.cl_hv)

* The event view's bridges make ngspice drop trtol to 1 for the whole deck.
* 1 uF runs take xtrtol 7 and reltol 5e-4, which halve the iterations at the
* clock edges. Capless runs keep the tolerances, because at no load with
* 50 pF they stop with "timestep too small" 26 ns after EN with the looser ones.
if settle > 0
  option reltol=5e-4
  set xtrtol=7
  stop when v(ready) > $&ready_level
end
tran 100n $&tstop
let t_pause = time[length(time)-1]
if t_pause < tstop - 100n
  delete all
  let t_end = t_pause + settle
  stop when time > $&t_end
  resume
end
let iin = -i(vvin)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.dat v(en) v(vout) v(ready) iin v(xdut.xcore.gate) v(xdut.xcore.cl_hv)
.endc
.end
