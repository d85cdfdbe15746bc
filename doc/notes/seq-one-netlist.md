# Sequencer: one netlist for the flow and both views

The sequencer is synthesised once by scripts/synth_seq.tcl, and the OpenROAD flow places and routes that netlist (SYNTH_NETLIST_FILES) instead of running its own Yosys script. The flow's repair steps still add port buffers, hold buffers and a clock tree and resize cells, so the synthesised netlist is not what is built. Every simulation of the sequencer therefore starts from the routed netlist, results/.../6_final.v, which `make` copies to build/hazwake_seq.v.

| File | Written by | Contents |
|---|---|---|
| build/hazwake_seq.v | flow/run_flow.tcl --build | the routed netlist, byte for byte |
| build/hazwake_seq_event.v | scripts/seq_views.tcl --verilog | the routed netlist less fill and tap cells, compiled into build/hazwake_seq_event.vvp under the shell rtl/hazwake_seq_event.sv |
| spice/hazwake_seq_event.spice | scripts/seq_spice.tcl --event | the event view: the routed cell on each pin at transistor level, the bridges and the d_cosim model (committed, rewritten only when it changes) |
| build/hazwake_seq.spice | scripts/seq_spice.tcl | the transistor view, one kit cell subcircuit for each routed instance less fill and tap |
| build/hazwake_seq_views.txt | scripts/seq_views.tcl --check | the check below |

Each view names the routed file and its sha256 in its first line. An instance keeps its routed name behind an x, except the flops behind the output pins, which are xrelease and xready with their routed names after `$ routed`, because the isolation bench sets their storage nodes by name. The event view's pin cells carry their routed names as well. Fill cells (fill and decap) and tap cells are left out, and an antenna diode would stay. 6_final.v is written without physical-only cells, so no instance is dropped today.

`make` fails unless both views hold exactly the routed netlist's instances less fill and tap, each as the same cell, the event view's pin cells are routed instances of the same cell, and every view names the same hash. The flow bench (`signoff sim ... flow`) runs the flow again in its own folder and fails unless its 6_final.v equals build/hazwake_seq.v byte for byte and the same check passes. The logic bench's gate reset test and `make logic-icarus-gates` run build/hazwake_seq_event.v.

OpenROAD writes the module's ports in alphabetical order (capless, clk, en, pgood, ready, rel). d_cosim maps its vectors in the order of the top module, so the shell puts them back in the order of the RTL.

## Results

The runs below are at tt with `signoff sim` on the routed netlist with the capless input, the analog blocks as schematics. The isolation bench includes the transistor view, and the wake bench the event view. A clean clone's `make` gave the same routed netlist byte for byte, so the committed event view was left unchanged.

| Bench | Figure | Value |
|---|---|---|
| flow | worst slack, hold at the fast corner from pgood_sync[0] to ready | 0.126 ns |
| flow | routing violations | 0 |
| logic | failed checks, unknown outputs of the reset test | 0, 0 |
| isolation | READY peak | 0.0014 % of VDD |
| isolation | lim_hv peak | 0.000014 % of VIN |
| isolation | release and ready flop outputs before the gates | 10.9 and 15.3 % of VDD |
| wake | EN to VOUT within 1 % | 36.785 us |
| wake | READY after VOUT within 1 % | 39.466 us |
| wake, capless=1, cout=100p | EN to READY | 18.251 us |
