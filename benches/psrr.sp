hazwake_ldo supply rejection at 20 mA
.include ../spice/hazwake_ldo.spice
.include ../build/hazwake_seq.spice
.param vlogic=1.2
.include supplies.sp
.include regulating.sp

* enabled, clock held, normal limit level
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50
vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk vout ready divtop sab sab slim slim rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f
iload vout 0 20m

* KLU takes the ac and dc sweeps of this netlist about three times faster
.option klu

.control
save v(vout) i(vdiv) v(vin_s)
op
let idiv = i(vdiv)
let vreg = v(vout)
print vreg idiv
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u
  echo "Error: operating point out of regulation"
  quit 1
end
alter vvin acmag = 1
ac dec 20 100 10meg
let rejection = -db(v(vout)/v(vin_s))
meas ac psrr_db find rejection at=10k
meas ac psrr_1mhz_db find rejection at=1meg
.endc
.end
