hazwake_ls without VDD, from a wrong start and through VIN ramps
.include ../../spice/hazwake_ls.spice

* held copy: VIN present from the start, OUT forced high at t=0
vin vin_src 0 {vdd}
rvin vin_src vin 0.1
xheld 0 0 vin 0 out_held outb_held hazwake_ls
xgate_held 0 out_held 0 0 sg13_hv_nmos w=4u l=1u
xgate_heldb 0 outb_held 0 0 sg13_hv_nmos w=4u l=1u
cw_route_held out_held 0 10f
cw_route_heldb outb_held 0 10f
* the latch itself starts in the wrong state, not only the output inverters
.ic v(out_held)={vdd} v(outb_held)=0 v(xheld.q)={vdd} v(xheld.qb)=0

* fast copy: VIN rises in 100 us
vfast fast_src 0 pwl(0 0 10u 0 110u {vdd})
rfast fast_src vin_fast 0.1
xfast 0 0 vin_fast 0 out_fast outb_fast hazwake_ls
xgate_fast 0 out_fast 0 0 sg13_hv_nmos w=4u l=1u
xgate_fastb 0 outb_fast 0 0 sg13_hv_nmos w=4u l=1u
cw_route_fast out_fast 0 10f
cw_route_fastb outb_fast 0 10f

* slow copy: VIN rises in 5 ms
vslow slow_src 0 pwl(0 0 10u 0 5.01m {vdd})
rslow slow_src vin_slow 0.1
xslow 0 0 vin_slow 0 out_slow outb_slow hazwake_ls
xgate_slow 0 out_slow 0 0 sg13_hv_nmos w=4u l=1u
xgate_slowb 0 outb_slow 0 0 sg13_hv_nmos w=4u l=1u
cw_route_slow out_slow 0 10f
cw_route_slowb outb_slow 0 10f

vpar_vdd par_vdd 0 {vdd}

.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(par_vdd) v(out_held) v(out_fast) v(outb_fast) v(out_slow) v(outb_slow)
* leakage acts over milliseconds, so the run covers 10 ms
* a longer maximum step stops the fast ramp copy with "timestep too small" at ss_cold
tran 100n 10m 0 1u
let tstop = 10m
source $ROOT/benches/blocks/ls_powerup_measure.sp
if ls_powerup_ok = 0
  quit 1
end
.endc
.end
