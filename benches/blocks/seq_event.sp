hazwake_seq event view: release and READY with pgood early, EN low for one clock, pgood late
.include ../../spice/hazwake_seq_event.spice

vdd vdd_src 0 {vlogic}
rvdd vdd_src vdd 0.1

* clock edges at 0.5 us plus whole microseconds
vclk clk_src 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50

* EN low for the one clock edge at 75.5 us
ven en_src 0 pwl(0 0 0.2u 0 0.202u {vlogic} 75.2u {vlogic} 75.202u 0 76.2u 0 76.202u {vlogic})
ren en_src en 50

* pgood before the count, lost with EN, 10 us high in the restarted count, back after the count at 150 us
vpgood pgood_src 0 pwl(0 0 10u 0 10.002u {vlogic} 75.7u {vlogic} 75.702u 0 100.2u 0 100.202u {vlogic}
+ 110.2u {vlogic} 110.202u 0 150u 0 150.002u {vlogic})
rpgood pgood_src pgood 50

xseq clk en pgood 0 release ready vdd 0 hazwake_seq

* level-shifter input, READY pad driver and routes
cw_release release 0 20f
cw_ready ready 0 20f

vpar_vlogic par_vlogic 0 {vlogic}

.control
set num_threads=1
save v(par_vlogic) v(en) v(pgood) v(release) v(ready)
tran 10n 250u
let tstop = 250u
source $ROOT/benches/blocks/seq_event_measure.sp
if seq_event_ok = 0
  quit 1
end
.endc
.end
