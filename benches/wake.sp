hazwake_ldo wake-up with the sequencer clocked, 1 mA unless the load is changed
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param ten=2.25u rload=1.2k clock=1 vlogic=1.2 capless=0 cout=1u

* runs stop about 25 us after the latest READY (88 us after EN at 20 mA,
* 19 us in the capless mode) to keep CI short
.param tstop={capless > 0.5 ? 40u : 120u}
.csparam tstop={tstop}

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
tran 100n $&tstop
let iin = -i(vvin)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.dat v(en) v(vout) v(ready) iin v(xdut.xcore.gate) v(xdut.xcore.cl_hv)
.endc
.end
