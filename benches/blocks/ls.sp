hazwake_ls switching, delay and idle current
.include ../../spice/hazwake_ls.spice

vin vin_src 0 {vdd}
rvin vin_src vin 0.1
vdd vdd_src 0 {vlogic}
rvdd vdd_src vdd 0.1
vinput in_src 0 pulse(0 {vlogic} 20u 2n 2n 20u 60u)
rin in_src in 50

xdut in vdd vin 0 out outb hazwake_ls

* next stage gates, about 20 fF each
xgate_out 0 out 0 0 sg13_hv_nmos w=4u l=1u
xgate_outb 0 outb 0 0 sg13_hv_nmos w=4u l=1u

* top-level routes to the loads
cw_route_out out 0 10f
cw_route_outb outb 0 10f

* corner values for the control section
vpar_vdd par_vdd 0 {vdd}
vpar_vlogic par_vlogic 0 {vlogic}

.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(par_vdd) v(par_vlogic) v(in) v(out) v(outb) i(vin) i(vdd)
tran 2n 60u
let tstop = 60u
source $ROOT/benches/blocks/ls_measure.sp
if ls_ok = 0
  quit 1
end
.endc
.end
