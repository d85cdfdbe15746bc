hazwake_ldo output voltage over line and load, ideal reference
.include ../spice/hazwake_ldo.spice
.include ../build/hazwake_seq.spice
.param vlogic=1.2 iload=0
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
iload vout 0 {iload}

* more iterations a sweep point, because mismatch samples stopped at VIN 2.2 V
.option itl2=200

.control
save v(vout) i(vdiv) v(xdut.eao) v(vin_s)
op
let idiv = i(vdiv)
let vreg = v(vout)
let eao_0ma = v(xdut.eao)
let vin_corner = v(vin_s)
print vreg idiv eao_0ma
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u
  echo "Error: operating point out of regulation"
  quit 1
end

* extremes are kept in control variables, because each sweep opens a plot of
* its own and vectors of the first plot are not seen from the later ones
set vmin = 10
set vmax = -10
set vin_corner = "$&vin_corner"

* line at no load and at 20 mA, since VOUT falls steadily with load
foreach load 0 20m
  alter iload dc = $load
  dc vvin 1.6 3.3 0.05
  let low = vecmin(v(vout))
  let high = vecmax(v(vout))
  if low < $vmin
    set vmin = "$&low"
  end
  if high > $vmax
    set vmax = "$&high"
  end
end

* load at both ends of the line
foreach line 1.6 3.3
  alter vvin dc = $line
  dc iload 0 20m 1m
  let low = vecmin(v(vout))
  let high = vecmax(v(vout))
  if low < $vmin
    set vmin = "$&low"
  end
  if high > $vmax
    set vmax = "$&high"
  end
end

* load regulation at the corner's own VIN
alter vvin dc = $vin_corner
dc iload 0 20m 1m
let vout_0ma = v(vout)[0]
let vout_1ma = v(vout)[1]
let vout_20ma = v(vout)[20]
print vout_0ma vout_1ma vout_20ma

let vout_min_v = $vmin
let vout_max_v = $vmax
print vout_min_v vout_max_v
.endc
.end
