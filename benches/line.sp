hazwake_ldo capless line step, VIN 1.8 V to 3.3 V and back in 1 us
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param iload=0 hold=10u vlogic=1.2 capless=1 cout=100p

* VIN steps on its own, so the corner's VIN is not used
.param vin_corner={vdd}

* supplies and references as in the common supplies, VIN up 1 us into the
* run and back hold later
vvin vin_s 0 pwl(0 1.8 1u 1.8 2u 3.3 {1u + hold} 3.3 {2u + hold} 1.8)
rvin vin_s vin 0.1
vvdd vdd_s 0 {vlogic}
rvdd vdd_s vdd 0.1
iibias 0 ibias 1u
ribias ibias 0 100meg
vvref vref_s 0 0.4
rvref vref_s vref 1k
vcap vout capn 0
cout capn esr {cout}
resr esr esl {cout < 10n ? 1 : 10m}
lesl esl 0 {cout < 10n ? 1p : 1n}
.include regulating.sp

* enabled, clock held, normal limit level
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim slim rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f
iload vout 0 {iload}

.tran 5n {2u + 2*hold} 0 {hold/1000}
.csparam load={iload}

.control
save v(vout) v(vin) i(vdiv) i(vvin) i(vcap)
run

* the run must start in regulation, the output capacitor idle
let vreg = v(vout)[0]
let idiv = i(vdiv)[0]
let iin_excess = -i(vvin)[0] - load - idiv
meas tran icap_before avg i(vcap) from=0.2u to=1u
print vreg idiv iin_excess icap_before
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or iin_excess > 0.5m or iin_excess < 0 or abs(icap_before) > 1u
  echo "Error: the run did not start in regulation"
  quit 1
end

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata case.dat v(vout) v(vin)
.endc
.end
