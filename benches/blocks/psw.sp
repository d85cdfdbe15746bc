hazwake_psw switched sequencer supply, reset hold and isolation, clock held
.include ../../spice/hazwake_psw.spice
.include ../../spice/hazwake_ls.spice
.include ../../build/hazwake_seq.spice

vin vin_src 0 {vdd}
rvin vin_src vin 0.1
vvdd vdd_src 0 {vlogic}
rvdd vdd_src vdd 0.1

* EN high from 2 to 12 us, clock held low, pgood high throughout
ven en_src 0 pwl(0 0 2u 0 2.002u {vlogic} 12u {vlogic} 12.002u 0)
ren en_src en 50
vclk clk_src 0 0
rclk clk_src clk 50
vpgood pgood_src 0 {vlogic}
rpgood pgood_src pgood 50

* block supply through an ammeter, so the sequencer is counted through the header
vsense_vdd vdd vdd_dut 0
xdut vdd_dut 0 en pgood vdd_seq en_seq pgood_seq rel_core rdy_core release ready 0 capless_ls capless_seq hazwake_psw
xseq clk en_seq pgood_seq capless_seq rel_core rdy_core vdd_seq 0 hazwake_seq

* About three times the clocked sequencer's mean current (2 uA at ff_hot),
* which a held clock does not draw.
rclocked vdd_seq 0 200k

* next stages: the release shifter and the READY pin
xls_lim release vdd vin 0 lim_hv lim_hvb hazwake_ls
cw_release release 0 10f
cready ready 0 20f
cw_ready ready 0 10f

vpar_vlogic par_vlogic 0 {vlogic}

.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(par_vlogic) v(en) v(vdd) v(vdd_seq) v(en_seq) v(pgood_seq) v(release) v(ready) v(xdut.seq_down) i(vsense_vdd)
tran 2n 40u 0 20n
let tstop = 40u
source $ROOT/benches/blocks/psw_measure.sp
if psw_ok = 0
  quit 1
end
.endc
.end
