hazwake_ldo main loop gain broken at VOUT, and the adaptive path's return ratio
.include ../spice/hazwake_ldo.spice
.include ../spice/hazwake_seq_event.spice
.param iload=0 adaptive=0 vlogic=1.2 capless=0 cout=1u
.include supplies.sp
.include regulating.sp

* enabled, clock held, normal limit level
ven en_s 0 {vlogic}
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 {vlogic}

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab_drv sab_ea slim slim rel_seq rel_ls hazwake_ldo_open
cready ready 0 20f
crel rel_seq 0 5f
iload vout 0 {iload}

* the run's load and kind, for the control section
vpar_load par_load 0 {iload}
vpar_adaptive par_adaptive 0 {adaptive}

* main loop: series injection between VOUT and the divider, whose input
* impedance is five orders above the output's. The inductor is a short except
* in the adaptive run, where it opens the main loop.
vinj divtop brk dc 0 ac {1 - adaptive}
lbrk brk vout {adaptive ? 1e12 : 1p}

* adaptive path: current injection at the amplifier's input, so the cascode's
* high output impedance faces the diode's low one
vsab sab_drv sab_ea dc 0
iinj 0 sab_ea dc 0 ac {adaptive}

* keepopinfo keeps the run's operating point for the check below. KLU,
* three times faster on the ac sweep, lost the operating point of the
* extracted pass array at no load.
.option keepopinfo

* One run is one ac sweep, because the sequencer's event view runs one
* analysis in a process: the main loop at a load writes main.raw, and the
* adaptive run at the same load reads it back and writes both to case.dat.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 20 10 100meg
let loop_gain = -v(brk)/v(divtop)
let ab_ratio = i(vsab)/(i(vsab) + 1)
set sweep = $curplot

* the operating point of the run, which must regulate with the pass
* carrying the load and the divider current
setplot previous
set op = $curplot
let load_a = v(par_load)
let idiv = -i(vinj)
let vreg = v(vout)
let iin_excess = -i(vvin) - load_a - idiv
print vreg idiv iin_excess
if abs(vreg - 1.2) > 0.06 or abs(idiv - 9.2u) > 1.5u or iin_excess > 0.5m or iin_excess < 0
  echo "Error: operating point out of regulation"
  quit 1
end
setplot $sweep

let adaptive = {$op}.v(par_adaptive)
if adaptive < 0.5
  write main.raw loop_gain
  wrdata main.dat loop_gain
else
  load main.raw
  set main = $curplot
  setplot $sweep
  let loop_gain = {$main}.loop_gain
  wrdata case.dat loop_gain ab_ratio
end
.endc
.end
