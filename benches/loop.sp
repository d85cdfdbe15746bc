hazwake_ldo main loop gain broken at VOUT, and the adaptive path's return ratio
.include ../spice/hazwake_ldo.spice
.include ../build/hazwake_seq.spice
.param iload=0 vlogic=1.2
.include supplies.sp
.include regulating.sp

* enabled, clock held, normal limit level
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50
vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk vout ready divtop sab_drv sab_ea slim slim rel_seq rel_ls hazwake_ldo_open
cready ready 0 20f
crel rel_seq 0 5f
iload vout 0 {iload}

* main loop: series injection between VOUT and the divider, whose input
* impedance is five orders above the output's. The inductor is a short except
* in the adaptive run, where it opens the main loop.
vinj divtop brk dc 0 ac 0
lbrk brk vout 1p

* adaptive path: current injection at the amplifier's input, so the cascode's
* high output impedance faces the diode's low one
vsab sab_drv sab_ea dc 0
iinj 0 sab_ea dc 0 ac 0

* KLU takes the ac sweeps of this netlist about three times faster, and
* keepopinfo keeps each run's operating point for the check below
.option klu keepopinfo

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let k = 0
foreach load 0 10u 100u 1m 2m 5m 10m 14m 20m
  let k = k + 1
  alter iload dc = $load
  alter lbrk = 1p
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 10 100meg
  let loop_gain = -v(brk)/v(divtop)
  set main = $curplot

  * the operating point of that run, which must regulate with the pass
  * carrying the load and the divider current
  setplot previous
  let idiv = -i(vinj)
  let vreg = v(vout)
  let iin_excess = -i(vvin) - $load - idiv
  print vreg idiv iin_excess
  if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or iin_excess > 0.5m or iin_excess < 0
    echo "Error: operating point out of regulation at $load"
    quit 1
  end
  setplot $main

  * the returned current against the current that entered the diode
  alter lbrk = 1e12
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 100meg
  let ab_ratio = i(vsab)/(i(vsab) + 1)
  let loop_gain = {$main}.loop_gain
  wrdata loop_{$&k}.dat loop_gain ab_ratio
end
.endc
.end
