* hazwake_drv: pass-gate driver

.subckt hazwake_drv VIN GATE EAO V_CS EN_HV GND BOOST_B PULL GB PD_BIAS

xload GATE GATE VIN VIN sg13_hv_pmos w=12u l=0.4u ng=1 $ 1:200 of the pass, keeps the gate pole far out
xamp GATE EAO src GND sg13_hv_nmos w=80u l=0.5u ng=8 $ carries 250 uA with eao below 0.9 V
xcs src V_CS GND GND sg13_hv_nmos w=80u l=0.5u ng=8 $ current source under the limit loop, replicated in hazwake_ilim

* disable
xoff GATE EN_HV VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1 $ pulls the gate to VIN

* capless window: boost of the diode load above it
xboost GATE GB bst VIN sg13_hv_pmos w=360u l=0.4u ng=30 $ 30 units of xload, gate 90 mV under GATE while on; 100 kept the no-load loop cycling
xbst_sw bst BOOST_B VIN VIN sg13_hv_pmos w=80u l=0.4u ng=8 $ about 200 ohm at VIN 1.6 V
* The hold ties bst to GATE while the boost is off. A floating bst made the
* operating point with CAPLESS high fail in gmin and source stepping.
xbst_hold bst BOOST_B GATE GND sg13_hv_nmos w=1u l=0.45u ng=1 $ carries no current, only defines bst

* capless window: pull-down of GATE below it, above the limit's device
xpd pd PD_BIAS src GND sg13_hv_nmos w=300u l=1u ng=300 $ 300 fingers of the window's 1 uA diode
xpd_sw GATE PULL pd GND sg13_hv_nmos w=40u l=0.45u ng=4 $ in the drain, so xpd stays biased

cw_src src GND 5f
cw_bst bst GND 10f
cw_pd pd GND 10f
.ends
