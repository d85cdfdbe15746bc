.subckt hazwake_dis VOUT EN_HV EN_HVB LIM_HVB CL_HVB GND

* discharge path
* about 86 ohm at tt, which with the switch gives under 15 mA peak at ff_hot and tau near 100 us at ss_cold
xrdis VOUT ndis GND rppd w=40u l=13u
* about 12 ohm at vin 1.6 v, ss, -40 c, small against xrdis
xswdis ndis EN_HVB GND GND sg13_hv_nmos w=200u l=0.45u ng=40

* wake bleed
* with the two switches, about 1 mA from 1.2 v
xrbleed VOUT nbleed GND rppd w=5u l=17u
* w=20u holds the bleed within 0.9 to 1.3 mA over the corners
xswen nbleed EN_HV nlim GND sg13_hv_nmos w=20u l=0.45u ng=4
* as xswen
xswlim nlim LIM_HVB ncl GND sg13_hv_nmos w=20u l=0.45u ng=4
* The capless mode has no bleed. Its release would otherwise be a 1 mA load
* step on 100 pF, which lifts VOUT out of its band.
xswcl ncl CL_HVB GND GND sg13_hv_nmos w=40u l=0.45u ng=8 $ twice xswlim, so the 1 uF bleed stays near its current

* wire loads
* route from the resistor to the wide switch
cw_ndis ndis GND 20f
* route between the bleed devices
cw_nbleed nbleed GND 5f
cw_ncl ncl GND 5f

.ends hazwake_dis
