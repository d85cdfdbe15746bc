# Sequencer event view

spice/hazwake_seq_event.spice is a second view of the routed sequencer for clocked benches. It defines the subcircuit `hazwake_seq clk en pgood capless release ready VDD VSS`, with the same name and pins as the transistor view build/hazwake_seq.spice, so a bench picks a view by the file it includes. The routed gate netlist less fill and tap cells (build/hazwake_seq_event.v) runs in Icarus through an XSPICE d_cosim model, with the kit's Verilog cell models, and every pin meets the routed netlist's own cell on that pin, from the kit's cell netlist at transistor level on the pins' VDD and VSS. How both views are written from the flow's routed netlist is described in the note on one sequencer netlist.

| Pin | Direction | Inside the view |
|---|---|---|
| clk | input | sg13g2_buf_4 of the clock tree's root, adc_bridge |
| en | input | sg13g2_buf_1 input buffer, adc_bridge |
| pgood | input | sg13g2_buf_1 input buffer, adc_bridge |
| capless | input | sg13g2_buf_1 input buffer, adc_bridge |
| release | output | dac_bridge, sg13g2_buf_1 output buffer |
| ready | output | dac_bridge, sg13g2_buf_1 output buffer |
| VDD | supply | the six pin cells |
| VSS | ground | the six pin cells |

The flow buffers every port, so each pin meets exactly one cell, and the view needs no estimated pin loads. The adc_bridges switch at vlogic/2, with in_low equal to in_high, because a band between them gives unknown states that the flops count as edges. The dac_bridges drive 0 and vlogic, and vlogic/2 for an unknown output, which the bench's level checks would catch. The bridge and d_cosim delays are set explicitly (10 ps in, 250 ps for the flop's clock-to-output time, 50 ps edges out) instead of the 1 ns defaults. The logic itself has no supply, so the view says nothing about leakage or the power-up state of the flops (E1). Those stay with the transistor view.

## Build

`make` builds build/hazwake_seq_event.vvp from build/hazwake_seq_event.v under the shell rtl/hazwake_seq_event.sv with `iverilog -g2012 -s hazwake_seq_event` and the kit's sg13g2_udp.v and sg13g2_stdcell.v. Icarus 13 prints 68 lines of "sorry: ifnone with an edge-sensitive path is not supported" for the kit's cell models and exits with 0 here. Those lines are expected. The build fails on any other message, on an exit status above 1, on 1 without the expected lines, and on shell ports other than clk, en, pgood, capless in and rel, ready out in that order, which is the order of the d_cosim vectors. `make seq-event-compile-test` checks that a syntax error, an unknown cell, a netlist without the capless port and a shell with swapped ports are rejected and leave no output.

## Use in a deck

The view links the compiled file into the run folder before the first analysis, from a control block of its own (`shell ln -sf $ROOT/build/hazwake_seq_event.vvp ...`). signoff replaces the text $ROOT by the project's root in the deck and in every project file that the deck includes, because it reads them into one deck. scripts/blockrun.tcl only sets the environment variable ROOT and passes the included files to ngspice as they are. ngspice expands $ROOT in the file arguments of control commands and the shell expands it in a `shell` line, but neither happens in a .model string, which ngspice also lowers to lower case. The link therefore works under both, and the path in sim_args is the lower-case name in the run folder. A sim_args path of $ROOT/build/hazwake_seq_event.vvp would serve signoff alone, which links such a file into its run folder itself. The include must come before the deck's own control block.

A deck can hold one instance of the view and run one analysis. A second instance prints "This VVP simulation has already run and can not be reused", and ngspice then exits with 0 and no figures. A second tran after reset hangs. The view sets `.option maxord=2` for the whole deck (see below).

## Results

benches/blocks/seq_event.sp feeds VDD through 0.1 Ohm, CLK and EN at vlogic with 2 ns edges through 50 Ohm and pgood from a source through 50 Ohm, and loads release and READY with 20 fF each. EN rises at 0.2 us, is low from 75.2 to 76.2 us (across the edge at 75.5 us) and stays high after that. pgood is high from 10 us, falls at 75.7 us, is high from 100.2 to 110.2 us in the restarted count, and rises for good at 150 us, after the restarted count has ended at 149.5 us. The clock edges are at 0.5 us plus whole microseconds. The measurement (benches/blocks/seq_event_measure.sp, known answers in seq_event_measure_test.sp, `make seq-event-measure-test`) fails the run when any measure fails, an edge is off by more than 0.2 us, an output is above vlogic/10 where it must be low or below 0.9 vlogic where it must be high, or EN low takes more than 100 ns to clear an output.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| release, pgood before the count (us) | 73.5016 | 73.5019 | 73.5015 |
| READY, pgood before the count (us) | 74.5016 | 74.5019 | 74.5015 |
| EN falling to release low (ns) | 0.61 | 0.89 | 0.51 |
| EN falling to READY low (ns) | 0.59 | 0.87 | 0.50 |
| highest release in the restarted count (uV) | 0.13 | 0.06 | 4.7 |
| highest READY in the restarted count (uV) | 0.25 | 0.10 | 4.9 |
| release with pgood at 150 us (us) | 152.5016 | 152.5019 | 152.5015 |
| release after pgood (us) | 2.5006 | 2.5009 | 2.5005 |
| READY after pgood (us) | 41.5006 | 41.5009 | 41.5005 |
| wall time of the 250 us run (s) | 18.2 | 22.6 | 21.6 |

The three corners ran with `tclsh scripts/blockrun.tcl CORNER benches/blocks/seq_event.sp`, and tt also through `signoff sim` with a scratch configuration outside the project that lists the bench, with the same figures (33 s). Release and READY rise exactly on edges 74 and 75 after EN, release stays low through the ten pgood edges in the restarted count, so EN low for one clock restarted the count, and the late pgood gives release on its third edge and READY on its 42nd. A run of the same deck cut to 100 us took 11.6 s of wall time (7.5 s of CPU) at tt, with seven other ngspice runs on the machine's eight cores.

The event view of the routed netlist, with the capless input tied low, gave at tt (`tclsh scripts/blockrun.tcl tt benches/blocks/seq_event.sp`, 24 s) release at 73.5017 us, READY at 74.5017 us, 0.60 ns from EN falling to either output low, at most 0.21 uV on release and 0.29 uV on READY in the restarted count, and release 2.5007 us and READY 41.5007 us after the late pgood, with no failure.

## Transistor view of the same bench

The bench with build/hazwake_seq.spice in place of the event view was run once at tt through scripts/blockrun.tcl with the sign-off options. It stopped with "Timestep too small" at 18.5006 us, at the rising clock edge of 18.5 us (trouble with node vdd), after 3.5 minutes. A second run with CLK and EN straight from their sources, as in the note on the sequencer's timestep failure, stopped in the same way at 23.0005 us, at a falling clock edge, after 5.1 minutes. Neither reached the release, so the two views' release and READY times have not been compared.

## Problems met

- With the sign-off options (method=gear maxord=1), the first runs of the bench crashed after the transient with a segmentation fault or "corrupted size vs. prev_size". valgrind shows ngspice 45 writing past the end of a heap block in each run tried with maxord=1 and an XSPICE bridge, with gear or the trapezoidal rule, also in a deck of one adc_bridge and one dac_bridge without the kit. The same decks with maxord=2 show no invalid write. The view therefore sets `.option maxord=2`, which comes after the sign-off options and so applies to the whole deck.
- A path in sim_args is lowered in case, and a relative one is opened from the run folder, which differs between signoff and scripts/blockrun.tcl. The link described above resolves both.
- ngspice reads `shape == 3` and `shape == 6` as false in a B-source after `alterparam shape = 3` and `6`, while 1, 2, 4 and 5 compare true. The known-answer deck picks a waveform with `abs(shape - N) < 0.5` instead.
