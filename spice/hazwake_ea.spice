* hazwake_ea: error amplifier with its adaptive tail

.subckt hazwake_ea VIN GND VREF FB EAO VBP VBN GATE SAB_GATE SAB_IN EN_HVB COMP CL_HV CL_HVB

* base tail, 16 pmos units, 8 uA
* In the capless mode seven units are switched out. The miller loop's crossover
* follows the amplifier's mid-band gain, and at 8 uA it reaches the output
* pole at 0.1 to 1 mA with 200 pF.
xtail TAIL VBP VIN VIN sg13_hv_pmos w=18u l=10u ng=9
xtail_cut tail_cut VBP VIN VIN sg13_hv_pmos w=14u l=10u ng=7
xtail_sw TAIL CL_HV tail_cut VIN sg13_hv_pmos w=2u l=0.45u ng=1 $ off with CL_HV at VIN

* input pair, each in its own well tied to the tail
xin_ref COMP VREF TAIL TAIL sg13_hv_pmos w=40u l=1u ng=4 $ w/l 40 for headroom at low VIN, small drain for the eao pole
xin_fb EAO FB TAIL TAIL sg13_hv_pmos w=40u l=1u ng=4 $ matched to xin_ref

* nmos load, deep in weak inversion so the adaptive loop stays weak
* the diode node is the port COMP, for the capless mode's capacitor from VOUT
xload_d COMP COMP GND GND sg13_hv_nmos w=40u l=2u ng=4 $ weak inversion, 80 um2 for offset
xload_o EAO COMP GND GND sg13_hv_nmos w=40u l=2u ng=4 $ matched to xload_d

* series rc at EAO: the mid-band gain is lower than the dc gain, so the eao
* pole stays well above crossover at 20 mA while load regulation keeps the dc gain
xrc EAO rc_c GND rppd w=0.5u l=240u b=7 $ eight segments folded in one device, 1 Mohm
xcc rc_c rc_s cap_cmim w=45u l=45u $ about 3 pF, with xcc_cl 8 pF and a zero near 20 kHz
* The capless mode keeps only xcc_cl. With all 8 pF the doublet's slow tail
* holds the capless wake-up out of its 1% band until 10.6 us at ss_cold.
xcc_sw rc_s CL_HVB GND GND sg13_hv_nmos w=4u l=0.45u ng=1 $ on in the 1 uF mode, a few kohm against 1 Mohm
xcc_cl rc_c GND cap_cmim w=58u l=58u $ about 5 pF alone in the capless mode, zero near 32 kHz

* adaptive path: low-passed sense gate, mirror, clamp, into the tail
xrlp GATE SAB_GATE GND rppd w=0.5u l=192u b=7 $ eight segments folded in one device, 800 kohm
xclp SAB_GATE VIN cap_cmim w=80u l=80u $ about 10 pF, corner near 20 kHz

xab_diode SAB_IN SAB_IN GND GND sg13_hv_nmos w=8u l=2u ng=2 $ takes the sense current, 17 uA at 20 mA
xab_mirror ab_m SAB_IN GND GND sg13_hv_nmos w=4u l=2u ng=1 $ 1:2
xab_clamp ab_p VBN ab_m GND sg13_hv_nmos w=16u l=8u ng=8 $ eight nmos units, clamps the adaptive share at 8 uA
xab_pdiode ab_p ab_p VIN VIN sg13_hv_pmos w=8u l=2u ng=2 $ diode of the 1:1 mirror into the tail, sized as xab_pmirror
xab_pmirror TAIL ab_p VIN VIN sg13_hv_pmos w=8u l=2u ng=2 $ 1:1 into the tail

* power-down
xab_off SAB_IN EN_HVB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 $ keeps the adaptive path off
* the capless mode has no adaptive share, for the same reason as the cut tail
xab_cut SAB_IN CL_HV GND GND sg13_hv_nmos w=2u l=0.45u ng=1 $ takes the 17 uA of sense current at 20 mA below 0.1 V

cw_tail TAIL GND 10f
cw_eao EAO GND 5f
cw_fb FB GND 10f
.ends
