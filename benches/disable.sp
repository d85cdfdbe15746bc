hazwake_ldo output after EN falls, from regulation at 1 mA
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param vlogic=1.2 capless=0 cout=1u toff=1u window=4u
.include supplies.sp
.include regulating.sp

* enabled from the operating point, clock held, normal limit level
* release falls with EN, as the isolation gates force it
ven en_s 0 pwl(0 {vlogic} {toff} {vlogic} {toff+2n} 0)
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50
vrel rel_ls 0 pwl(0 {vlogic} {toff} {vlogic} {toff+2n} 0)

* mode strap
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim slim rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f
rload vout 0 1.2k

* The step limit follows the window, because the 1 uF case takes several
* hundred microseconds to discharge.
.csparam toff={toff}
.csparam tstop={toff + window}
.csparam tmax={window / 4000}

.control
save v(en) v(vout) i(vdiv) i(vvin) i(vcap)
tran 0.1n $&tstop 0 $&tmax

* the run must regulate before EN falls, the output capacitor idle
let before = toff - 0.5u
meas tran vreg find v(vout) at=$&before
meas tran idiv find i(vdiv) at=$&before
meas tran iin find i(vvin) at=$&before
meas tran icap_before find i(vcap) at=$&before
let iin_excess = -iin - vreg/1.2k - idiv
print vreg idiv iin_excess icap_before
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or iin_excess > 0.5m or iin_excess < 0 or abs(icap_before) > 1u
  echo "Error: the run did not start in regulation"
  quit 1
end

let iin = -i(vvin)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata case.dat v(en) v(vout) iin
.endc
.end
