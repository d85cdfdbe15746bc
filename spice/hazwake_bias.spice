* hazwake_bias: bias lines of the VIN domain

.subckt hazwake_bias VBN VIN GND EN_HV EN_HVB VBP

* the bench current enters the input diode, whose gate is the nmos line
xdiode VBN VBN GND GND sg13_hv_nmos w=2u l=8u ng=1 $ one nmos unit, 1 uA, long l for matching

* pmos line, 0.5 uA per unit (w=2u l=10u)
xsink VBP VBN GND GND sg13_hv_nmos w=2u l=8u ng=1 $ copies the bench current into the pmos diode
xpdiode VBP VBP VIN VIN sg13_hv_pmos w=4u l=10u ng=2 $ two pmos units at 1 uA

* power-down
xshunt VBN EN_HVB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 $ sinks the bench current, small for leakage
xpullup VBP EN_HV VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 $ holds every pmos source off

cw_vbn VBN GND 20f $ line across the macro
cw_vbp VBP GND 20f $ line across the macro
.ends
