hazwake_ldo current limit at both levels, with VOUT held below regulation
.include ../spice/hazwake_ldo.spice
.include ../build/hazwake_seq.spice
.param vlogic=1.2 vforce=0.6 rel=1
.include supplies.sp

* enabled, clock held, the limit level set from the bench
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50
vrel rel_ls 0 {rel*vlogic}

xdut vin vdd 0 vref ibias en clk vout ready divtop sab sab slim_drv slim_in rel_seq rel_ls hazwake_ldo_open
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

.control
save v(vout) i(vforce) i(vslim) v(xdut.lim_hv)
set wr_singlescale
set wr_vecnames
option numdgt=10

* two levels: release low (inrush), then high (normal)
let k = 0
foreach level inrush normal
  let k = k + 1
  if k eq 1
    alterparam rel = 0
  else
    alterparam rel = 1
  end
  reset
  op
  let ilim = i(vforce)
  print v(xdut.lim_hv) ilim
  if k eq 1
    let inrush_ma = ilim*1e3
    print inrush_ma
  else
    let normal_ma = ilim*1e3
    print normal_ma
  end
  ac dec 20 1k 1g
  let loop_gain = -i(vslim)/(i(vslim) + 1)
  wrdata limit_{$&k}.dat loop_gain
end
.endc
.end
