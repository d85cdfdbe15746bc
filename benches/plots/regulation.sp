hazwake_ldo output voltage against load and against VIN, ideal reference
.include ../../spice/hazwake_ldo.spice
.include ../../spice/hazwake_seq_event.spice
.param vlogic=1.2 capless=0

* One dc sweep of the step k walks the grid, each point started from the last,
* because the event view runs one analysis in a process: the load from 0 to
* 20 mA at the corner's VIN (k 0 to 24), VIN down to 1.5 V at 20 mA, VIN up to
* 3.6 V at 20 mA (k 30 to 72), the load down to 1 mA at 3.6 V, and VIN down
* to 1.5 V at 1 mA (k 78 to 120). pwl carries its last slope on, so each end
* has a flat point.
vk k 0 0
bvin vin_b 0 v = pwl(v(k), -1,{vdd}, 24,{vdd}, 30,1.5, 72,3.6, 78,3.6, 120,1.5, 121,1.5)
vvin vin_b vin_s 0
rvin vin_s vin 0.1
bload vout 0 i = pwl(v(k), -1,0, 0,0, 1,10u, 2,30u, 3,100u, 4,300u, 5,1m, 24,20m, 72,20m, 73,14m, 74,10m, 75,7m, 76,4m, 77,2m, 78,1m, 121,1m)
bprobe load 0 v = pwl(v(k), -1,0, 0,0, 1,10u, 2,30u, 3,100u, 4,300u, 5,1m, 24,20m, 72,20m, 73,14m, 74,10m, 75,7m, 76,4m, 77,2m, 78,1m, 121,1m)
rprobe load 0 1meg

vvdd vdd_s 0 {vlogic}
rvdd vdd_s vdd 0.1
iibias 0 ibias 1u
ribias ibias 0 100meg
vvref vref_s 0 0.4
rvref vref_s vref 1k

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

.nodeset v(k)=0 v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.eao)=0.6
.nodeset v(xdut.en_hvb)=0 v(xdut.lim_hvb)=0

.control
save v(vout) i(vdiv) i(vvin) v(load) v(vin) v(k)
dc vk 0 120 1
if length(v(k)) < 121
  echo "Error: the sweep stopped before the end of the grid"
  quit 1
end

* Every point must draw from VIN the load and the divider current plus a
* quiescent share, with the divider current that VOUT gives, so a solution
* on another branch (the limit acting, say) is refused. VOUT itself is what
* the plot shows, so it is held only to 5%.
let vout_error = vecmax(abs(v(vout) - 1.2))
let idiv_error = vecmax(abs(i(vdiv) - v(vout)*9.2u/1.2))
let iin_excess = i(vvin) - v(load) - i(vdiv)
let iin_excess_max = vecmax(iin_excess)
let iin_excess_min = vecmin(iin_excess)
print vout_error idiv_error iin_excess_max iin_excess_min
if vout_error > 0.06 or idiv_error > 1.5u or iin_excess_max > 0.5m or iin_excess_min < 0
  echo "Error: a grid point is out of regulation"
  quit 1
end

let leg = (v(k) le 24) + 2*((v(k) ge 30) and (v(k) le 72)) + 3*(v(k) ge 78)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata regulation.dat leg v(vin) v(vout) v(load)
.endc
.end
