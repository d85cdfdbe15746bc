hazwake_ldo supply rejection at 20 mA
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param vlogic=1.2 capless=0 cout=1u
.include supplies.sp
.include regulating.sp
.include strap.sp

* enabled, clock held, normal limit level
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim slim rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f
iload vout 0 20m

* keepopinfo keeps the run's operating point for the check below (no KLU,
* which lost the operating point of the extracted array in the loop bench)
.option keepopinfo

.control
save v(vout) i(vdiv) i(vvin) v(vin_s) v(xdut.cl_hv)
alter vvin acmag = 1
ac dec 20 100 10meg
let rejection = -db(v(vout)/v(vin_s))
meas ac psrr_db find rejection at=10k
meas ac psrr_1mhz_db find rejection at=1meg

* the run's operating point must regulate, with the pass carrying the load
* and the divider current
setplot previous
let idiv = i(vdiv)
let vreg = v(vout)
let iin_excess = -i(vvin) - 20m - idiv
print vreg idiv iin_excess
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or iin_excess > 0.5m or iin_excess < 0
  echo "Error: operating point out of regulation"
  quit 1
end
let strap_end = v(xdut.cl_hv)
if abs(strap_end - strap_level) > strap_band
  echo "Error: capless strap at $&strap_end V with EN high, not the mode of the run"
  quit 1
end

setplot ac1
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata psrr.dat rejection
.endc
.end
