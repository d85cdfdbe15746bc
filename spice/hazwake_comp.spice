* hazwake_comp: compensation of the capless mode, switched out for the 1 uF

.subckt hazwake_comp GATE VOUT COMP CL_HV CL_HVB VIN GND

* miller capacitor across the pass, four plates
xcm1 GATE m cap_cmim w=91u l=91u $ 12.4 pF a plate, 50 pF in all makes the gate node dominant
xcm2 GATE m cap_cmim w=91u l=91u $ as xcm1
xcm3 GATE m cap_cmim w=91u l=91u $ as xcm1
xcm4 GATE m cap_cmim w=91u l=91u $ as xcm1

* nulling resistor and its switch, on with CL_HVB low
xrm m rm_s GND rppd w=5u l=7u $ about 380 ohm
xswm rm_s CL_HVB VOUT VIN sg13_hv_pmos w=200u l=0.45u ng=20 $ about 90 ohm with 1.2 V of vsg

* 1 uF mode: m tied to GATE, so Cm is shorted and m never floats
xtie m CL_HV GATE VIN sg13_hv_pmos w=2u l=0.45u ng=1 $ carries no current, only holds m

* capacitor into the amplifier's mirror
xcc VOUT cc_b cap_cmim w=45u l=45u $ 3 pF
xrc cc_b cc_r GND rppd w=0.5u l=7.5u $ about 4 kohm
xswc cc_r CL_HV COMP GND sg13_hv_nmos w=2u l=0.45u ng=1 $ on with CL_HV at VIN
xgnd cc_b CL_HVB GND GND sg13_hv_nmos w=2u l=0.45u ng=1 $ grounds Cc in the 1 uF mode

cw_m m GND 20f
cw_rm_s rm_s GND 10f
cw_cc_r cc_r GND 5f
.ends
