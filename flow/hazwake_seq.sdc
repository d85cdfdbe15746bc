create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {en pgood capless}]
set outputs [get_ports {rel ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en pgood capless}]
set_load 0.01 $outputs
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 0 $outputs
set_output_delay {*}$outside -min 0 $outputs

# en, pgood and the capless strap are asynchronous, and the analog side
# reads release and READY as levels. The ports keep a 20 ns bound and have
# no hold or removal check.
set_max_delay -ignore_clock_latency -from $inputs 20
set_false_path -hold -from $inputs
set_max_delay -ignore_clock_latency -to $outputs 20
set_false_path -hold -to $outputs
