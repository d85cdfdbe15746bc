hazwake_ldo current limit at one level, with VOUT held below regulation
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param vlogic=1.2 vforce=0.6 rel=1 capless=0 cout=1u
.include supplies.sp
.include strap.sp

* enabled, clock held, the limit level set from the bench (rel 0 inrush, 1 normal)
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 {rel*vlogic}

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim_drv slim_in rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f

* VOUT held below regulation through 0.1 ohm
vforce force 0 {vforce}
rforce force vout 0.1

* limit loop broken at the sense current, injected at the mirror diode
vslim slim_drv slim_in dc 0
iinj 0 slim_in dc 0 ac 1

.nodeset v(xdut.en_hvb)=0 v(xdut.v_cs)=0.8

* keepopinfo keeps the ac run's operating point, which gives the limit
.option keepopinfo

.control
save v(vout) i(vforce) i(vslim) v(rel_ls) v(xdut.lim_hv) v(xdut.cl_hv)
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 20 1k 1g
let loop_gain = -i(vslim)/(i(vslim) + 1)
wrdata case.dat loop_gain

setplot previous
let ilim = i(vforce)
let strap_end = v(xdut.cl_hv)
if abs(strap_end - strap_level) > strap_band
  echo "Error: capless strap at $&strap_end V with EN high, not the mode of the run"
  quit 1
end
print v(xdut.lim_hv) ilim
if v(rel_ls) > 0.1
  let normal_ma = ilim*1e3
  print normal_ma
else
  let inrush_ma = ilim*1e3
  print inrush_ma
end
.endc
.end
