hazwake_ldo undershoot for a 1 mA to 20 mA load step with a 1 us edge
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
iload vout 0 pwl(0 1m 20u 1m 21u 20m)

.control
save v(vout) i(vdiv)
op
let idiv = i(vdiv)
let vreg = v(vout)
print vreg idiv
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u
  echo "Error: operating point out of regulation"
  quit 1
end
tran 20n 60u
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata step.dat v(vout)
.endc
.end
