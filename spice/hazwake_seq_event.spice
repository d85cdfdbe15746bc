.subckt hazwake_seq clk en pgood release ready VDD VSS

* input pins
xclk_pin clk_cell clk VDD VSS sg13g2_buf_1
xen_pin en_cell en VDD VSS sg13g2_buf_1
xpgood_pin pgood_cell pgood VDD VSS sg13g2_buf_1
* 19 flop clock pins of 2.8 fF, less the 2.3 fF of xclk_pin
cpin_clk clk VSS 50f
* two flop reset pins of 5.1 fF, less the 2.3 fF of xen_pin
cpin_en en VSS 8f

* One threshold at vlogic/2 for both levels. A band between in_low and
* in_high gives an unknown state, which the flops count as an edge.
aadc [clk_cell en_cell pgood_cell] [clk_d en_d pgood_d] hazwake_seq_adc
.model hazwake_seq_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p

* synthesised gate netlist in Icarus, ports in the module's order
aseq [clk_d en_d pgood_d] [release_d ready_d] hazwake_seq_logic
* the delay stands for the clock-to-output time of sg13g2_dfrbpq_1
.model hazwake_seq_logic d_cosim simulation="ivlng" sim_args=["hazwake_seq_event.vvp"] delay=250p

adac [release_d ready_d] [release_cell ready_cell] hazwake_seq_dac
.model hazwake_seq_dac dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=50p t_fall=50p

* output pins
xrelease_pin release release_cell VDD VSS sg13g2_buf_1
xready_pin ready ready_cell VDD VSS sg13g2_buf_1
* inverter and nand4 inputs on the release flop's output
cpin_release release VSS 6f

.ends

* With maxord=1, ngspice 45 writes past the end of a heap block in every run
* with an XSPICE bridge and later crashes, so the order is raised to 2 for
* the whole deck.
.option maxord=2

* The compiled netlist is linked into the run folder before the first
* analysis, because ngspice lowers the case of a path in sim_args and signoff
* and scripts/blockrun.tcl run in different folders. Icarus runs one
* simulation in a process, so a deck can hold one instance of this view and
* run one analysis.
.control
shell ln -sf $ROOT/build/hazwake_seq_event.vvp hazwake_seq_event.vvp
.endc
