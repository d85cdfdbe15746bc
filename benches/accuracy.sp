hazwake_ldo output voltage over line and load, ideal reference
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param vlogic=1.2 capless=0

* One dc sweep of the step k walks the grid, each point started from the last:
* VIN up from 1.6 V to 3.3 V at no load, down again at 1 mA, up again at
* 20 mA, in 0.05 V steps, so 2.0 V to 2.7 V, where the level shifters' bias
* chains start to conduct, is crossed three times in small steps. The load
* changes at a fixed VIN between the legs, in steps that grow with it,
* because the pass leaves weak inversion on the way.
vk k 0 0
bvin vin_b 0 v = pwl(v(k), 0,1.6, 34,3.3, 39,3.3, 73,1.6, 79,1.6, 113,3.3)
vvin vin_b vin_s 0
rvin vin_s vin 0.1
* pwl carries its last slope on, so each end has a flat point
bload vout 0 i = pwl(v(k), -1,0, 34,0, 35,10u, 36,30u, 37,100u, 38,300u, 39,1m, 73,1m, 74,2m, 75,4m, 76,7m, 77,10m, 78,14m, 79,20m, 114,20m)
bprobe load 0 v = pwl(v(k), -1,0, 34,0, 35,10u, 36,30u, 37,100u, 38,300u, 39,1m, 73,1m, 74,2m, 75,4m, 76,7m, 77,10m, 78,14m, 79,20m, 114,20m)
rprobe load 0 1meg
vcorner corner 0 {vdd}
rcorner corner 0 1meg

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
save v(vout) i(vdiv) i(vvin) v(load) v(xdut.eao) v(vin) v(k) v(corner)
dc vk 0 113 1
if length(v(k)) < 114
  echo "Error: the sweep stopped before the end of the grid"
  quit 1
end

* Every point must be in regulation, with the divider current that VOUT
* gives, and draw from VIN the load and the divider current plus a quiescent
* share, so a solution on another branch (the limit acting, say) is refused.
let vout_error = vecmax(abs(v(vout) - 1.2))
let idiv_error = vecmax(abs(i(vdiv) - 9.2u))
let iin_excess = i(vvin) - v(load) - i(vdiv)
let iin_excess_max = vecmax(iin_excess)
let iin_excess_min = vecmin(iin_excess)
print vout_error idiv_error iin_excess_max iin_excess_min
if vout_error > 0.06 or idiv_error > 1.5u or iin_excess_max > 0.5m or iin_excess_min < 0
  echo "Error: a grid point is out of regulation"
  quit 1
end

* load regulation and EAO at the corner's own VIN
let up = (v(corner)[0] - 1.6)/0.05
let down = 39 + (3.3 - v(corner)[0])/0.05
let vout_0ma = v(vout)[up]
let vout_1ma = v(vout)[down]
let vout_20ma = v(vout)[79 + up]
let eao_0ma = v(xdut.eao)[up]
print vout_0ma vout_1ma vout_20ma eao_0ma

let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
print vout_min_v vout_max_v
.endc
.end
