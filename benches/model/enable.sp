hazwake_ldo bias start, limit levels and handover from EN, with VOUT held and then let go
.include ../../spice/hazwake_ldo.spice
.include ../../spice/hazwake_seq_event.spice
.param vlogic=1.2 ten=1u capless=0 cout=1u
.include ../supplies.sp

* clock held, so the sequencer stays in reset and the limit at the inrush
* level until REL_LS is raised at 43 us
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vlogic})
ren en_s en 50
vclk clk_s 0 0
rclk clk_s clk 50

* mode strap, low for the 1 uF output
vcapless capless_s 0 {capless*vlogic}
rcapless capless_s capless 50

vrel rel_ls 0 pwl(0 0 43u 0 43.002u {vlogic})

xdut vin vdd 0 vref ibias en clk capless vout ready divtop sab sab slim slim rel_seq rel_ls hazwake_ldo_open
vdiv vout divtop 0
cready ready 0 20f
crel rel_seq 0 5f
rload vout 0 1.2k

* VOUT held at 0.6 V, then at 1.0 V from 12 us, then at 0.6 V again from
* 16 us. From 17 us to 42 us it is let go, so the inrush current carries it
* up and through the handover into regulation as in most of a wake-up. Then
* it is held at 0.6 V again.
vforce force 0 pwl(0 0.6 12u 0.6 12.5u 1.0 16u 1.0 16.5u 0.6)
vhold hold 0 pwl(0 1 17u 1 17.01u 0 42u 0 42.01u 1)
shold force vout_held hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vheld vout_held vout 0

.control
save v(en) v(vout) i(vheld) i(vvin) i(vdiv)
tran 10n 48u
let icharge = -i(vheld)
let iin = -i(vvin)
let idiv = i(vdiv)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata enable.dat v(en) v(vout) icharge iin idiv
.endc
.end
