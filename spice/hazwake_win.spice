* hazwake_win: window comparators around the capless setpoint

.subckt hazwake_win FB VREF VBP VIN GND CL_HV CL_HVB LIM_HV BOOST_B PULL GATE GB VOUT PD_BIAS

* upper comparator, fires while FB is over VREF by about 10 mV
xup_tail up_t VBP VIN VIN sg13_hv_pmos w=16u l=10u ng=8 $ eight bias units, 4 uA
xup_fb up_d FB up_t up_t sg13_hv_pmos w=28u l=2u ng=7 $ seven fingers against six, the offset of the window
xup_ref up_x VREF up_t up_t sg13_hv_pmos w=24u l=2u ng=6 $ six fingers of xup_fb's
xup_md up_d up_d nsrc GND sg13_hv_nmos w=4u l=4u ng=1 $ low vgs, so the pair above keeps its headroom at VIN 1.6 V
xup_mo up_x up_d nsrc GND sg13_hv_nmos w=4u l=4u ng=1 $ matched to xup_md
xup_kd up_d VBP VIN VIN sg13_hv_pmos w=2u l=10u $ keeps the diode on while the pair is steered away from it
xup_kx up_x VBP VIN VIN sg13_hv_pmos w=2u l=10u $ matched to xup_kd
xup_cs up_o up_x nsrc GND sg13_hv_nmos w=2u l=0.5u ng=1 $ small, for the least load on up_x
xup_ld up_o VBP VIN VIN sg13_hv_pmos w=4u l=10u ng=2 $ two units, 1 uA
xup_hold up_o CL_HV VIN VIN sg13_hv_pmos w=0.5u l=0.4u $ holds up_o high while the bias is off

* lower comparator, fires while FB is under VREF by about 10 mV
xdn_tail dn_t VBP VIN VIN sg13_hv_pmos w=16u l=10u ng=8 $ eight bias units, 4 uA
xdn_fb dn_x FB dn_t dn_t sg13_hv_pmos w=16u l=2u ng=4 $ four fingers against five, wider than the upper side
xdn_ref dn_d VREF dn_t dn_t sg13_hv_pmos w=20u l=2u ng=5 $ five fingers of xdn_fb's
xdn_md dn_d dn_d nsrc GND sg13_hv_nmos w=4u l=4u ng=1 $ as xup_md
xdn_mo dn_x dn_d nsrc GND sg13_hv_nmos w=4u l=4u ng=1 $ matched to xdn_md
xdn_kd dn_d VBP VIN VIN sg13_hv_pmos w=2u l=10u $ as xup_kd
xdn_kx dn_x VBP VIN VIN sg13_hv_pmos w=2u l=10u $ matched to xdn_kd
xdn_cs dn_o dn_x nsrc GND sg13_hv_nmos w=2u l=0.5u ng=1 $ as xup_cs
xdn_ld dn_o VBP VIN VIN sg13_hv_pmos w=4u l=10u ng=2 $ two units, 1 uA
xdn_hold dn_o CL_HV VIN VIN sg13_hv_pmos w=0.5u l=0.4u $ holds dn_o high while the bias is off

* both comparators are cut at their nmos sources outside the capless mode
xen nsrc CL_HV GND GND sg13_hv_nmos w=4u l=0.45u ng=1 $ under 1 mV at 3 uA

* light load, pass under about 0.5 mA
* At heavy load the pass's gm is so high that any move of GATE within the
* comparators' delay takes VOUT across the whole window, so the window acts
* only at light load, where the main loop is slowest.
xlt_rep heavy GATE VIN VIN sg13_hv_pmos w=5u l=0.4u ng=1 $ 1:480 of the pass
xlt_ref heavy PD_BIAS GND GND sg13_hv_nmos w=1u l=1u ng=1 $ 1 uA, as xsk_d
xlt_ip light heavy VIN VIN sg13_hv_pmos w=1u l=0.4u $ minimum size
xlt_in light heavy GND GND sg13_hv_nmos w=0.5u l=0.45u $ minimum size

* boost switch gate, low while the upper comparator fires
xup_ip up_fire up_o VIN VIN sg13_hv_pmos w=1u l=0.4u $ minimum length, loads up_o with a few ff
xup_in up_fire up_o GND GND sg13_hv_nmos w=0.5u l=0.45u $ minimum size
xbst_p1 BOOST_B up_fire VIN VIN sg13_hv_pmos w=2u l=0.4u $ nand of up_fire, CL_HV and light
xbst_p2 BOOST_B CL_HV VIN VIN sg13_hv_pmos w=2u l=0.4u $ as xbst_p1
xbst_p3 BOOST_B light VIN VIN sg13_hv_pmos w=2u l=0.4u $ as xbst_p1
xbst_n1 BOOST_B up_fire bst_n GND sg13_hv_nmos w=4u l=0.45u $ pulls the boost switch's gate down in a few ns
xbst_n2 bst_n CL_HV bst_n2 GND sg13_hv_nmos w=4u l=0.45u $ as xbst_n1
xbst_n3 bst_n2 light GND GND sg13_hv_nmos w=4u l=0.45u $ as xbst_n1

* pull-down switch gate, high while the lower comparator fires after the release
xdn_ip dn_fire dn_o VIN VIN sg13_hv_pmos w=1u l=0.4u $ as xup_ip
xdn_in dn_fire dn_o GND GND sg13_hv_nmos w=0.5u l=0.45u $ minimum size
xpl_p1 pl_b dn_fire VIN VIN sg13_hv_pmos w=1u l=0.4u $ nand of dn_fire, CL_HV, LIM_HV and light
xpl_p2 pl_b CL_HV VIN VIN sg13_hv_pmos w=1u l=0.4u $ as xpl_p1
xpl_p3 pl_b LIM_HV VIN VIN sg13_hv_pmos w=1u l=0.4u $ as xpl_p1
xpl_p4 pl_b light VIN VIN sg13_hv_pmos w=1u l=0.4u $ as xpl_p1
xpl_n1 pl_b dn_fire pl_n1 GND sg13_hv_nmos w=1.5u l=0.45u $ four in series
xpl_n2 pl_n1 CL_HV pl_n2 GND sg13_hv_nmos w=1.5u l=0.45u $ as xpl_n1
xpl_n3 pl_n2 LIM_HV pl_n3 GND sg13_hv_nmos w=1.5u l=0.45u $ as xpl_n1
xpl_n4 pl_n3 light GND GND sg13_hv_nmos w=1.5u l=0.45u $ four in series
xpl_op PULL pl_b VIN VIN sg13_hv_pmos w=2u l=0.4u $ drives the pull-down switch's gate
xpl_on PULL pl_b GND GND sg13_hv_nmos w=1u l=0.45u $ half of xpl_op

* boost drive: the boost device's gate 100 mV under GATE, and a sink on VOUT
* With Cm from GATE to VOUT, GATE rising by dV lifts VOUT by dV Cm/(Cm + C_L)
* at no load (0.5 V for a 1.5 V step of VIN at 100 pF), which the pass cannot
* take back. The sink takes that charge while the boost fires.
xbi_p boost BOOST_B VIN VIN sg13_hv_pmos w=2u l=0.4u $ boost, active high
xbi_n boost BOOST_B GND GND sg13_hv_nmos w=1u l=0.45u $ minimum size
xsk_ref sk_s VBP VIN VIN sg13_hv_pmos w=4u l=10u ng=2 $ two bias units, 1 uA
xsk_sw PD_BIAS CL_HVB sk_s VIN sg13_hv_pmos w=1u l=0.4u $ on in the capless mode only
xsk_d PD_BIAS PD_BIAS GND GND sg13_hv_nmos w=1u l=1u ng=1 $ mirror diode at 1 uA, also of the pull-down in hazwake_drv
xsh_cs sh PD_BIAS GND GND sg13_hv_nmos w=5u l=1u ng=5 $ five fingers of xsk_d, 5 uA
xsh_sw GB boost sh GND sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum size
xrsh GATE GB GND rppd w=0.5u l=35u $ about 20 kohm, 100 mV at 5 uA
xvs_cs vs PD_BIAS GND GND sg13_hv_nmos w=100u l=1u ng=100 $ 100 fingers of xsk_d, 100 uA
xvs_sw VOUT boost vs GND sg13_hv_nmos w=10u l=0.45u ng=1 $ under 50 mV at 100 uA

* minimum load in the capless mode, which keeps the driver's diode at about
* 120 nA at no load, so GATE can follow a fall of VIN
xml_cs ml PD_BIAS GND GND sg13_hv_nmos w=15u l=1u ng=15 $ fifteen fingers of xsk_d, 15 uA
xml_sw VOUT CL_HV ml GND sg13_hv_nmos w=2u l=0.45u $ capless mode only

cw_up_x up_x GND 2f
cw_dn_x dn_x GND 2f
cw_up_o up_o GND 2f
cw_dn_o dn_o GND 2f
cw_nsrc nsrc GND 3f
cw_boost_b BOOST_B GND 10f $ route to the boost switch in hazwake_drv
cw_pull PULL GND 10f $ route to the pull-down switch in hazwake_drv
cw_gb GB GND 20f $ route to the boost device in hazwake_drv
cw_pd_bias PD_BIAS GND 20f $ as cw_gb
cw_boost boost GND 5f
.ends
