hazwake_ldo dropout at 20 mA, VIN ramped down slowly after a wake-up
.include ../spice/hazwake_ldo.spice
.param vlogic=1.2
* VIN falls at 2 mV/us from the corner's value once the load is on
vvin vin_s 0 pwl(0 {vdd} 130u {vdd} 330u 1.15)
rvin vin_s vin 0.1
vvdd vdd 0 {vlogic}
iibias 0 ibias 1u
ribias ibias 0 100meg
vvref vref_s 0 0.4
rvref vref_s vref 1k
cout vout esr 1u
resr esr esl 10m
lesl esl 0 1n

* enable and 100 clocks, then the clock is held
ven en_s 0 pwl(0 0 2.25u 0 2.252u {vlogic})
ren en_s en 50
vclk clk_s 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u 100)
rclk clk_s clk 50

xdut vin vdd 0 vref ibias en clk vout ready divtop sab sab slim_drv slim_in release release hazwake_ldo_open
vdiv vout divtop 0
vslim slim_drv slim_in 0
cready ready 0 20f

* 20 mA once READY is up
iload vout 0 pwl(0 0 110u 0 111u 20m)

.control
save v(vout) v(vin) v(xdut.gate) v(xdut.xdrv.src) i(vslim) v(xdut.xea.tail)
tran 100n 330u
meas tran vreg avg v(vout) from=120u to=130u
let vdrop = 0.99*vreg
meas tran tdrop when v(vout)=vdrop fall=1 from=130u
meas tran vin_at find v(vin) at=tdrop
meas tran vout_at find v(vout) at=tdrop
meas tran gate_at find v(xdut.gate) at=tdrop
meas tran vds_cs_at find v(xdut.xdrv.src) at=tdrop
meas tran islim_at find i(vslim) at=tdrop
meas tran tail_at find v(xdut.xea.tail) at=tdrop
let dropout_mv = (vin_at - vout_at)*1e3
let tail_vsd = vin_at - tail_at
let sense_lim_ua = islim_at*1e6
print dropout_mv gate_at vds_cs_at sense_lim_ua tail_vsd
.endc
.end
