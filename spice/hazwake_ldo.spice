* hazwake_ldo: top netlist of the macro

.include hazwake_bias.spice
.include hazwake_pass.spice
.include hazwake_drv.spice
.include hazwake_ea.spice
.include hazwake_ilim.spice
.include hazwake_div.spice
.include hazwake_pgood.spice
.include hazwake_ls.spice
.include hazwake_dis.spice
.include hazwake_psw.spice
.include hazwake_comp.spice

* The loop breaks are brought out as ports, so the loop and limit benches open
* them on this same netlist: DIVTOP is the divider top, SAB_DRV and SLIM_DRV the
* sense cascode drains, SAB_EA and SLIM_IN the inputs that take their currents.
* REL_SEQ is the isolated release output and REL_LS the level shifter's input,
* so a bench that starts from an operating point can set the limit level.
.subckt hazwake_ldo_open VIN VDD GND VREF IBIAS EN CLK CAPLESS VOUT READY DIVTOP SAB_DRV SAB_EA SLIM_DRV SLIM_IN REL_SEQ REL_LS

* switched sequencer supply and isolation
xpsw VDD GND EN pgood_lv vdd_seq en_seq pgood_seq rel_core rdy_core REL_SEQ READY CAPLESS capless_ls capless_seq hazwake_psw
xseq CLK en_seq pgood_seq capless_seq rel_core rdy_core vdd_seq GND hazwake_seq
cw_rel_core rel_core GND 5f $ route from the sequencer to the isolation gates
cw_rdy_core rdy_core GND 5f $ as cw_rel_core

* level shifting
xls_en EN VDD VIN GND en_hv en_hvb hazwake_ls
xls_lim REL_LS VDD VIN GND lim_hv lim_hvb hazwake_ls
xls_cl capless_ls VDD VIN GND cl_hv cl_hvb hazwake_ls

* bias and regulation loop
xbias IBIAS VIN GND en_hv en_hvb vbp hazwake_bias
xea VIN GND VREF fb eao vbp IBIAS gate sab_gate SAB_EA en_hvb comp cl_hv cl_hvb hazwake_ea
xdrv VIN gate eao v_cs en_hv GND hazwake_drv
xpass VIN gate sab_gate VOUT vcas SAB_DRV SLIM_DRV hazwake_pass
xilim VIN GND SLIM_IN v_cs vbp IBIAS lim_hvb en_hvb vcas hazwake_ilim
xdiv DIVTOP pg fb GND hazwake_div

* capless compensation, switched out while cl_hv is low
xcomp gate VOUT comp v_cs cl_hv cl_hvb en_hvb VIN GND hazwake_comp

* output good, discharge and wake bleed
xpgood pg VREF vbp VIN VDD GND en_hv en_hvb pgood_lv hazwake_pgood
xdis VOUT en_hv en_hvb lim_hvb cl_hvb GND hazwake_dis

cw_vout VOUT GND 1p $ pin and output bus
.ends

.subckt hazwake_ldo VIN VDD GND VREF IBIAS EN CLK CAPLESS VOUT READY
xcore VIN VDD GND VREF IBIAS EN CLK CAPLESS VOUT READY VOUT sab sab slim slim release release hazwake_ldo_open
.ends
