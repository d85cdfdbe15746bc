* hazwake_comp: compensation of the capless mode, switched out for the 1 uF

.subckt hazwake_comp GATE VOUT COMP V_CS CL_HV CL_HVB EN_HVB VIN GND

* miller capacitor across the pass, four plates
xcm1 GATE m cap_cmim w=91u l=91u $ 12.4 pF a plate, 50 pF in all makes the gate node dominant
xcm2 GATE m cap_cmim w=91u l=91u $ as xcm1
xcm3 GATE m cap_cmim w=91u l=91u $ as xcm1
xcm4 GATE m cap_cmim w=91u l=91u $ as xcm1

* nulling resistor and its switch
* The switch is a transmission gate. At VIN 3.3 V the pmos alone reaches 1.7 kohm,
* because its well sits 2.1 V above VOUT, and there the nmos has 2.1 V of vgs.
xrm m rm_s GND rppd w=5u l=6u $ about 330 ohm
xswm rm_s CL_HVB VOUT VIN sg13_hv_pmos w=300u l=0.45u ng=30 $ about 100 ohm at VIN 1.6 and 1.8 V
xswm_n rm_s CL_HV VOUT GND sg13_hv_nmos w=40u l=0.45u ng=4 $ carries the switch at VIN 3.3 V

* m held at ground while disabled, so Cm already holds the off state
* (GATE at VIN, VOUT at ground) when the switch closes at EN.
* At EN low, EN_HVB rises 8 to 15 ns before EN_HV falls, and in that time the
* loop and the discharge switch took GATE down through Cm and turned the pass
* on. GATE is therefore pulled up here from EN_HVB and held there while m
* falls, and m is tied to ground only once the nulling switch is open.
xpu_invp pu_gate EN_HVB VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 $ turns the pull-up off within a few ns at EN
xpu_invn pu_gate EN_HVB GND GND sg13_hv_nmos w=2u l=0.45u ng=1 $ turns it on within 1 ns of EN_HVB
xpu GATE pu_gate VIN VIN sg13_hv_pmos w=40u l=0.45u ng=4 $ about 300 ohm at ss_cold, beats the driver's 250 uA
xcl_invp cl_low CL_HV VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 $ cl_low high once CL_HV is low, so both halves of the switch are open
xcl_invn cl_low CL_HV GND GND sg13_hv_nmos w=1u l=0.45u ng=1 $ as xcl_invp
xoff m EN_HVB off_s GND sg13_hv_nmos w=1u l=0.45u ng=1 $ with xoff_cl about 60 uA at ss_cold, m at ground within 2 us
xoff_cl off_s cl_low GND GND sg13_hv_nmos w=1u l=0.45u ng=1 $ waits for cl_low

* 1 uF mode: m tied to GATE only while enabled, so Cm is shorted and m never floats
xtie m CL_HV tie VIN sg13_hv_pmos w=1u l=0.45u ng=1 $ carries no current, only holds m
xtie_en tie EN_HVB GATE VIN sg13_hv_pmos w=1u l=0.45u ng=1 $ off while disabled, when xoff holds m

* capacitor into the amplifier's mirror
xcc VOUT cc_b cap_cmim w=45u l=45u $ 3 pF
* The series resistance is kept near 2 kohm. At 4 kohm and more, with a
* small switch, the margin at 1 mA and 200 pF falls to 41 deg at ss_cold.
xrc cc_b cc_r GND rppd w=0.5u l=3u $ about 1.7 kohm
xswc cc_r CL_HV COMP GND sg13_hv_nmos w=20u l=0.45u ng=4 $ on with CL_HV at VIN, a few hundred ohm at VIN 1.6 V
xgnd cc_b CL_HVB GND GND sg13_hv_nmos w=2u l=0.45u ng=1 $ grounds Cc in the 1 uF mode

* limit loop in the capless mode
* Cm to VOUT puts a pole near 4 MHz on GATE, inside the limit loop, so the
* loop capacitor on V_CS is doubled in this mode.
xccl V_CS ccl cap_cmim w=36u l=36u $ about 2 pF, as the limit's own
xswl ccl CL_HV GND GND sg13_hv_nmos w=2u l=0.45u ng=1 $ on with CL_HV at VIN

* minimum load in the capless mode
* About 15 uA, so the driver's diode runs near 120 nA at no load and can pull
* GATE up after a wake-up without load.
xrml VOUT ml GND rppd w=0.5u l=150u $ about 80 kohm
xswml ml CL_HV GND GND sg13_hv_nmos w=1u l=0.45u ng=1 $ on with CL_HV at VIN

cw_m m GND 20f
cw_off_s off_s GND 2f
cw_pu_gate pu_gate GND 3f
cw_cl_low cl_low GND 2f
cw_rm_s rm_s GND 10f
cw_cc_r cc_r GND 5f
.ends
