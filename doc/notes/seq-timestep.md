# Clocked sequencer stops with timestep too small

Transients that clock the transistor-level sequencer stop at a clock edge with "Timestep too small", at a step of 1.25e-19 s. This happens in the block bench of hazwake_seq and in the whole macro. The edge at which a run stops moves with any change of options or netlist, and the same deck runs the same way every time, so a change that lets one deck finish says little about the next.

## What was found

A bench of N toggle flops (sg13g2_dfrbpq_1 with an sg13g2_inv_1 from Q to D, all on one clock net) reproduces it in seconds. Seventeen runs with N from 8 to 40, 20 us each at tt, gave these counts of stopped runs:

| Clock drive | Integration | Stopped |
|---|---|---|
| 50 Ohm from the source, 2 ns edges | trapezoidal, reltol 1e-3 | 1 of 17 |
| 50 Ohm, 10 ns edges | trapezoidal | 5 of 17 |
| 50 Ohm | gear order 2 | 13 of 17 |
| 50 Ohm | gear order 2, vntol 1e-5 | 11 of 17 |
| 50 Ohm | trapezoidal, xmu 0.3 | 1 of 17 |
| sg13g2_buf_4 | trapezoidal | 7 of 17 |
| sg13g2_buf_4 | gear order 2 | 6 of 17 |
| sg13g2_buf_4 | gear order 1 | 3 of 17 |
| sg13g2_buf_4 | trapezoidal, xmu 0.2 | 3 of 17 |
| straight from the source | trapezoidal | 0 of 17 |
| straight from the source | gear order 2 | 8 of 17 |

A run stops when the Newton iteration at the clock net (or a net driven by a gate) fails at every step size, also with itl4=100. So the run does not shrink its step past a fast edge, it meets a state from which no step converges. Copies of the kit's MOS model with gate current, GIDL, impact ionisation or the junction model switched off stopped as often as the original (1 of 17 each), so none of those effects is the cause. Before a failing edge the trapezoidal rule leaves the clock net ringing by 14 uV from step to step.

The whole macro stops at edges from 3.5 us to 52.5 us with the options tried (trapezoidal, reltol 1e-3 or 1e-4; gear order 1 or 2; KLU; xmu 0.2), with EN and CLK through 50 Ohm or straight from their sources.

## Fix

The benches drive EN and CLK straight from their sources, which is how the toggle flops ran clean. That is a bench choice, not a circuit one: the pins see the ideal edges of the bench, which no real driver gives.

The wake bench was then run through `signoff sim` at tt with sixteen sets of options. Fifteen stopped at a clock edge:

| Options (all with itl1=2000 itl6=200 rshunt=1e12) | Stopped at |
|---|---|
| trapezoidal, reltol 1e-4 | 17.0 us |
| trapezoidal, reltol 1e-4, xmu 0.3 | 18.5 us |
| trapezoidal, reltol 1e-4, trtol 3 | 49.5 us |
| trapezoidal, reltol 1e-4, vntol 1e-4 | 20.5 us |
| trapezoidal, reltol 1e-4, vntol 1e-3 | 20.5 us |
| gear order 2, reltol 1e-4 | 77.5 us |
| gear order 1, reltol 1e-4 | 17.5 us |
| gear order 1, reltol 5e-4 | 42.0 us |
| gear order 1, reltol 1e-4, vntol 1e-4 | 30.5 us |
| KLU, trapezoidal, reltol 1e-4 | 3.6 us |
| KLU, trapezoidal, reltol 2e-4 | 18.5 us |
| KLU, gear order 2, reltol 1e-4 | 29.5 us |
| KLU, gear order 1, reltol 1e-4 | 43.0 us |
| KLU, gear order 1, reltol 2e-4 | 40.5 us |
| KLU, gear order 1, reltol 1e-4, trtol 3 | 32.5 us |
| gear order 1, reltol 1e-4, trtol 3 | ran through |

The last set is the project's. It runs the wake bench at tt to the end (21 minutes of wall time with seven other runs on the machine). The same deck stops at the same edge on every run, so the result holds for CI on this kit and ngspice build. It is one point in a chaotic set of outcomes, though: a change of the macro's netlist, of the bench or of the corner can stop the run again, and the other corners have not been shown to run through.

The cause lies in the simulator or the compiled PSP model and not in the netlist, because the logic passes its Icarus bench on the RTL and on the synthesised cell netlist with the kit's Verilog models. It stays open in the pending list.

## After the event view

Every clocked bench now runs the sequencer's event view, so the failure no longer stops a sign-off bench. The wake bench with the transistor view in its place is kept as `make wake-transistor` (scripts/wake_transistor.tcl, blockrun at tt, 160 us), to compare its wake-up and READY with the event view. With CLK and EN through 50 Ohm and the switched sequencer supply it was run three times, and each run stopped before the release:

| Options after the sign-off options | Stopped at | Trouble node |
|---|---|---|
| none | 15.50 us | vin |
| method=trap | 15.50 us | vin |
| maxord=2 reltol=1e-3 | 2.26 us | vdd |

The event view gives t_wake_us 36.79 and READY 39.46 us after VOUT at tt in the same bench. The agreement within 1 us is therefore not shown, and it stays in the pending list.

## Which node and which device

The node in the message is not the place where the run goes wrong. ngspice names the first node, in the order in which the netlist created its nodes, that fails the convergence test in the last iteration, at a step of 1.25e-19 s. To find the failing set, copies of the transistor wake deck were run with the nodes numbered in other orders and with the supplies split, at tt, each run single-threaded and capped at 400,000 time points (2,000,000 for the sign-off options). None of these copies is part of the project, and the circuit in each is the macro's own.

| Deck | Options after the sign-off options | Stopped at | Named node |
|---|---|---|---|
| as in make wake-transistor | none | 15.50 us (clock edge) | vin |
| sequencer's nets numbered last | none | 7.5006 us (clock edge) | vin |
| as in make wake-transistor, step at most 1 ns | none | 7.0006 us (clock edge) | vin |
| as in make wake-transistor | maxord=2 reltol=1e-3 | 2.26 us | vdd |
| a 0 V source in series with every block's VIN, VDD and VDD_SEQ pin | maxord=2 reltol=1e-3 | 2.26388 us | vin |
| as above with 0.1 Ohm in each pin, and VIN and VDD straight from their sources | maxord=2 reltol=1e-3 | 2.26417 us | ibias |
| sequencer's nets numbered first | maxord=2 reltol=1e-3 | 2.26388 us | first net of the sequencer (n8) |
| sequencer's nets numbered last | maxord=2 reltol=1e-3 | 2.26388 us | vdd |
| sequencer's nets numbered last | maxord=2 reltol=1e-3 pivrel=0.1 | 2.26388 us | vin |
| sequencer's nets numbered last | maxord=2 reltol=1e-3 rshunt=1e8 | 2.26838 us | vin |
| sequencer's nets numbered last, event view in place of the transistors | maxord=2 reltol=1e-3 | ran through 10 us | |

Only the numbering changes the named node, and with the sequencer first or last the run names the first node that can fail at all: node 1, or the first bench node not held by an ideal source. The VIN and VDD rails (0.1 Ohm to their sources, so a wrong iterate of a few mA already fails them), the 1 uA bias input and the sequencer's nets all fail in the same iteration. The Newton iterate is wrong everywhere at once, which is what a nearly singular solve gives, and no single device's node stands out. Stricter pivoting (pivrel 0.1) and a conductance of 10 nS from every node to ground (rshunt 1e8) leave the stop within 5 ns of where it was, so neither a poor pivot nor a floating node is the cause. A step of at most 1 ns brings the stop earlier, so the run does not fail because a long step jumps past an edge.

The 2.26 us stop is not at a clock edge. EN rose at 2.25 us, and the header is charging VDD_SEQ at 0.26 mA. In the last accepted point VDD_SEQ is at 0.31 V (0.18 V 5 ns before), en_seq is still low, the VIN current is 4.7 uA, all of it in the EN shifter, and every other block draws under 3 nA from VIN. The sequencer's cells are powering up through their threshold region. The stop needs the kit cells at transistor level, because the same deck with the event view runs through. This fits the toggle-flop runs above: the failing devices are the kit's standard cells under PSP, at a clock edge or while their supply crosses the threshold, and not a node of the macro's own blocks.

No netlist or bench change was found that lets the transistor view reach the release, so READY and t_wake_us of the two views are still not compared, and the item stays pending. The figures come from the schematic (transistor view of the sequencer, pass array as schematic) in runs of scripts/blockrun.tcl.

`make wake-transistor` now caps the run at 3,000,000 time points (WAKE_STEPS), and reports a run that reaches the cap as ended at its step count rather than as complete.
