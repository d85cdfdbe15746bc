test deck with a leaf cell, the top netlist and the event view
.include ../../../spice/hazwake_ldo.spice
.include ../../../spice/hazwake_pass.spice
.include ../../../spice/hazwake_seq_event.spice
.include ../../../benches/supplies.sp
.param ten=1u
r1 $ROOT 0 1k
.end
