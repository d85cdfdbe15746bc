* hazwake_ilim: two-level current limit, sets V_CS of the driver

.subckt hazwake_ilim VIN GND SLIM_IN V_CS VBP VBN LIM_HVB EN_HVB VCAS

* sense current, 1:240 of the pass, scaled down 25:1
xs_diode SLIM_IN SLIM_IN GND GND sg13_hv_nmos w=200u l=4u ng=100 $ 100 fingers of 2u/4u, 150 uA at the inrush limit
xs_mirror V_CS SLIM_IN GND GND sg13_hv_nmos w=8u l=4u ng=4 $ four fingers, 1:25, 32 um2 for about 2% at 1 sigma

* reference into V_CS, 16 pmos units, 48 mA of pass current at the normal level
xref V_CS VBP VIN VIN sg13_hv_pmos w=32u l=10u ng=16 $ 8 uA, 320 um2

* inrush level: a replica of the driver source device takes part of the
* reference, which lowers the limit and clamps V_CS before the sense loop acts
xrep rep_d V_CS GND GND sg13_hv_nmos w=8u l=6u ng=4 $ four fingers of 2u/6u, 48 um2, its share of the reference set by simulation
xrep_sel V_CS LIM_HVB rep_d GND sg13_hv_nmos w=2u l=0.45u ng=1 $ on at the inrush level only

* loop capacitor, and the release ramp from ground
xccs V_CS GND cap_cmim w=36u l=36u $ about 2 pF, limit loop near 1 MHz, ramp 0.75 V/us
xreset V_CS EN_HVB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 $ holds V_CS at ground while disabled

* cascode bias for the sense drains
xcas_sink VCAS VBN GND GND sg13_hv_nmos w=2u l=8u ng=1 $ one nmos unit, 1 uA

cw_vcs V_CS GND 5f
.ends
