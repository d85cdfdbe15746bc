hazwake_pgood thresholds, delay and supply current
.include ../../spice/hazwake_ls.spice
.include ../../spice/hazwake_pgood.spice

vin vin_src 0 {vdd}
rvin vin_src vin 0.1
vdd vdd_src 0 {vlogic}
rvdd vdd_src vdd 0.1
vref vref_src 0 0.4
rref vref_src vref 1k

* enable shifter, EN held high
ven en_src 0 {vlogic}
ren en_src en 50
xls_en en vdd vin 0 en_hv en_hvb hazwake_ls

* bias: a unit pmos diode fed by 0.5 uA, pulled to VIN while disabled
ibias vbp 0 0.5u
rbias vbp 0 100meg
xbias_diode vbp vbp vin vin sg13_hv_pmos w=2u l=10u
xbias_off vbp en_hv vin vin sg13_hv_pmos w=1u l=0.4u

* PG: slow ramps up and down, then +-20 mV steps around VREF
vpg pg_src 0 pwl(0 0.37 20u 0.37 620u 0.43 640u 0.43 1240u 0.37 1250u 0.37 1250.01u 0.38 1260u 0.38 1260.01u 0.42 1280u 0.42 1280.01u 0.38 1300u 0.38)
rpg pg_src pg 30k

* comparator supply through ammeters
vsense_vin vin vin_dut 0
vsense_vdd vdd vdd_dut 0
xdut pg vref vbp vin_dut vdd_dut 0 en_hv en_hvb pgood hazwake_pgood
* synchroniser flop input and route
cw_pgood pgood 0 5f

* disabled copy: EN low, PG above the threshold
ven_off en_off_src 0 0
ren_off en_off_src en_off 50
xls_off en_off vdd vin 0 en_hv_off en_hvb_off hazwake_ls
ibias_off vbp_off 0 0.5u
rbias_off vbp_off 0 100meg
xbias_diode_off vbp_off vbp_off vin vin sg13_hv_pmos w=2u l=10u
xbias_off_off vbp_off en_hv_off vin vin sg13_hv_pmos w=1u l=0.4u
vpg_high pg_high_src 0 0.45
rpg_high pg_high_src pg_high 30k
vsense_vin_off vin vin_off 0
vsense_vdd_off vdd vdd_off 0
xoff pg_high vref vbp_off vin_off vdd_off 0 en_hv_off en_hvb_off pgood_off hazwake_pgood
cw_pgood_off pgood_off 0 5f

* copy without VIN: EN high, VDD up, PG above the threshold
vnovin novin_src 0 0
rnovin novin_src vin_none 0.1
xls_none en vdd vin_none 0 en_hv_none en_hvb_none hazwake_ls
ibias_none vbp_none 0 0.5u
rbias_none vbp_none 0 100meg
xbias_diode_none vbp_none vbp_none vin_none vin_none sg13_hv_pmos w=2u l=10u
xnone pg_high vref vbp_none vin_none vdd 0 en_hv_none en_hvb_none pgood_none hazwake_pgood
cw_pgood_none pgood_none 0 5f

vpar_vlogic par_vlogic 0 {vlogic}
vpar_vdd par_vdd 0 {vdd}

.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(xdut.tail) v(par_vdd) v(par_vlogic) v(vref) v(pg) v(pgood) i(vsense_vin) i(vsense_vdd) v(pgood_off) v(pgood_none) i(vsense_vin_off) i(vsense_vdd_off)
tran 10n 1300u 0 100n
let tstop = 1300u
source $ROOT/benches/blocks/pgood_measure.sp
if pgood_ok = 0
  quit 1
end
.endc
.end
