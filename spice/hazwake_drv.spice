* hazwake_drv: pass-gate driver

.subckt hazwake_drv VIN GATE EAO V_CS EN_HV GND

xload GATE GATE VIN VIN sg13_hv_pmos w=12u l=0.4u ng=1 $ 1:200 of the pass, keeps the gate pole far out
xamp GATE EAO src GND sg13_hv_nmos w=80u l=0.5u ng=8 $ carries 250 uA with eao below 0.9 V
xcs src V_CS GND GND sg13_hv_nmos w=80u l=0.5u ng=8 $ current source under the limit loop, replicated in hazwake_ilim

* disable
xoff GATE EN_HV VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1 $ pulls the gate to VIN

cw_src src GND 5f
.ends
