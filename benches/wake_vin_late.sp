hazwake_ldo wake-up at 1 mA with VIN 100 us after EN
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param ten=2.25u rload=1.2k vlogic=1.2 capless=0

* the run stops 12 us after READY, or at 230 us
.csparam tstop=230u
.csparam settle=12u
.csparam ready_level={vlogic/2}

* VIN ramps in 10 us, 100 us after EN, the rest as in the common supplies
vvin vin_s 0 pwl(0 0 {ten+100u} 0 {ten+110u} {vdd})
rvin vin_s vin 0.1
vvdd vdd_s 0 {vlogic}
rvdd vdd_s vdd 0.1
iibias 0 ibias 1u
ribias ibias 0 100meg
vvref vref_s 0 0.4
rvref vref_s vref 1k
vcap vout capn 0
cout capn esr 1u
resr esr esl 10m
lesl esl 0 1n

* enable and clock with 2 ns edges through 50 ohm
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vlogic})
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

* The event view's bridges make ngspice drop trtol to 1 for the whole deck.
* xtrtol 7 with reltol 5e-4 halves the iterations at the clock edges.
.option reltol=5e-4

.control
save v(en) v(vout) v(ready) i(vvin) v(xdut.xcore.gate)
set xtrtol=7

* stop at READY, then run on for settle
stop when v(ready) > $&ready_level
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
wrdata wake.dat v(en) v(vout) v(ready) iin v(xdut.xcore.gate)
.endc
.end
