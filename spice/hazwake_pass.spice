* hazwake_pass: pass array with its two sense units and their drain cascodes

.subckt hazwake_pass VIN GATE SAB_GATE VOUT VCAS SAB_OUT SLIM_OUT

* pass, 240 units of w=10u l=0.4u in eight rows
* 2.4 mm in all gives 8.7 ohm at vsg 1.14 V and 50 mV, ss, -40 C
xrow1 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ 30 units
xrow2 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ 30 units
xrow3 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ 30 units
xrow4 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ 30 units
xrow5 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ 30 units
xrow6 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ 30 units
xrow7 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ 30 units
xrow8 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.4u ng=30 $ 30 units

* sense units
xsense_lim slim_d GATE VIN VIN sg13_hv_pmos w=10u l=0.4u ng=1 $ one unit, 1:240
xsense_ab sab_d SAB_GATE VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 $ a fifth of a unit, 1:1200

* dummies on both sides of each sense unit, gates at VIN
* the drain-side dummy has the sense drain on both of its diffusions
xdum_lim1 VIN VIN VIN VIN sg13_hv_pmos w=10u l=0.4u ng=1 $ same finger as sense_lim
xdum_lim2 slim_d VIN slim_d VIN sg13_hv_pmos w=10u l=0.4u ng=1 $ same finger as sense_lim
xdum_ab1 VIN VIN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 $ same finger as sense_ab
xdum_ab2 sab_d VIN sab_d VIN sg13_hv_pmos w=2u l=0.4u ng=1 $ same finger as sense_ab

* drain cascodes hold each sense drain near VOUT
xcas_lim SLIM_OUT VCAS slim_d VIN sg13_hv_pmos w=40u l=0.4u ng=4 $ wide, so its vsg moves little up to 150 uA
xcas_ab SAB_OUT VCAS sab_d VIN sg13_hv_pmos w=8u l=0.4u ng=1 $ same density as the limit cascode
xcas_ref VCAS VCAS VOUT VIN sg13_hv_pmos w=8u l=0.4u ng=1 $ diode at VOUT, its 1 uA sink sets VCAS
.ends
