hazwake_ldo wake-up at 1 mA with CLK held low
.include ../../spice/hazwake_ldo.spice
.include ../../build/hazwake_seq.spice
.param ten=2.25u rload=1.2k vlogic=1.2

.include ../supplies.sp

* enable with a 2 ns edge, and the clock held low
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vlogic})
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

xdut vin vdd 0 vref ibias en clk vout ready hazwake_ldo

* load and the READY input it drives
rload vout 0 {rload}
cready ready 0 20f

.control
save v(en) v(vout) v(ready) i(vvin) v(xdut.xcore.gate)
tran 100n 100u
let iin = -i(vvin)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.dat v(en) v(vout) v(ready) iin v(xdut.xcore.gate)
.endc
.end
