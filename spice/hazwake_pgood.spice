.subckt hazwake_pgood PG VREF VBP VIN VDD GND EN_HV EN_HVB PGOOD

* tail
* one bias unit, 0.5 uA
xtail tail VBP VIN VIN sg13_hv_pmos w=2u l=10u

* input pair, each in its own n-well with bulk at the common source
* w/l=5 in weak inversion at 0.25 uA, so the tail keeps about 0.4 v of headroom at vin 1.6 v, ss, -40 c
xinp n1 PG tail tail sg13_hv_pmos w=10u l=2u ng=2
* matched to xinp
xinr x VREF tail tail sg13_hv_pmos w=10u l=2u ng=2

* mirror load
* eight fingers, so the hysteresis finger is an eighth of the mirror
xmd n1 n1 nsrc GND sg13_hv_nmos w=8u l=2u ng=8
* matched to xmd
xmo x n1 nsrc GND sg13_hv_nmos w=8u l=2u ng=8
* one finger at l=3u adds about 8 % while PGOOD is low, for 4 to 6 mV of hysteresis
xmh x n1 nh GND sg13_hv_nmos w=1u l=3u
* minimum size, switches xmh from o2
xhsw nh o2 nsrc GND sg13_hv_nmos w=1u l=0.45u
* cuts the first stage while EN_HV is low, under 1 mV drop at 0.5 uA
xen nsrc EN_HV GND GND sg13_hv_nmos w=2u l=0.45u

* second stage
* same current density as xmd, so x trips where the mirror is balanced
xcs o2 x GND GND sg13_hv_nmos w=8u l=2u ng=8
* two units in series give about 0.25 uA and keep the total under 1 uA
xld1 nl VBP VIN VIN sg13_hv_pmos w=2u l=10u
* second unit of the series pair
xld2 o2 VBP nl VIN sg13_hv_pmos w=2u l=10u
* minimum size, holds o2 low while the bias is off
xoff o2 EN_HVB GND GND sg13_hv_nmos w=0.5u l=0.45u

* enable gate, s = not (o2 or EN_HVB)
* minimum length, the stack only drives the down shifter gates
xnp1 ns EN_HVB VIN VIN sg13_hv_pmos w=1u l=0.4u
* as xnp1
xnp2 s o2 ns VIN sg13_hv_pmos w=1u l=0.4u
* minimum size
xnn1 s o2 GND GND sg13_hv_nmos w=0.5u l=0.45u
* minimum size
xnn2 s EN_HVB GND GND sg13_hv_nmos w=0.5u l=0.45u
* long and weak, holds s low when VIN is absent and loses to the pmos stack otherwise
xkeep s y GND GND sg13_hv_nmos w=0.3u l=4u

* down shifter to VDD
* hv devices on VDD take the full VIN swing on their gates
* minimum length, pulls y up with 1.08 v of gate drive
xdsp y s VDD VDD sg13_hv_pmos w=1u l=0.4u
* minimum size
xdsn y s GND GND sg13_hv_nmos w=0.5u l=0.45u
* w=0.3u l=0.35u for the least leakage while PGOOD is low
xop PGOOD y VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* l=0.13u, the least leakage of small lv nmos at ff, 85 c
xon PGOOD y GND GND sg13_lv_nmos w=0.3u l=0.13u

* wire loads
* first stage output to the second stage gate
cw_x x GND 3f
* second stage output to the gate and the hysteresis switch
cw_o2 o2 GND 3f
* gate output to the down shifter
cw_s s GND 3f
* down shifter to the output inverter
cw_y y GND 2f

.ends hazwake_pgood
