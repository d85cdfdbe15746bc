# Clocked sequencer stops with timestep too small

The block bench of hazwake_seq at transistor level (benches/blocks/seq.sp) has not yet completed its 100 us transient at any corner. ngspice 45 stops at a clock edge with "Timestep too small", timestep 1.25e-19 s, and names the node driven by the clock source (clk, or vdd when VDD had a series resistance). The edge at which it stops changes with any change of options, between 1.5 us and 66 us, so every check of the bench fails.

## What is known

The failure needs switching logic. Nineteen dfrbpq_1 flops that toggle through buffers, or hold their state, ran the full 100 us at tt, and so did the whole netlist with the counters held. An 8-bit counter built from the kit's xor2 and and2 cells ran through, while the same counter with each xor2 built from four nand2 cells stopped at 16.5 us. No one cell type is the cause.

With tran 100n 100u at tt, none of the following let the run finish: trapezoidal or gear integration (maxord 1, 2 or 3), reltol 1e-4 or 5e-3, abstol 1e-10 to 1e-6, vntol up to 1e-4, trtol 1 or 40, chgtol 1e-16 or 1e-12, gmin 1e-15 or 1e-9, itl4 50, rshunt 1e11 or 1e12, cshunt 1e-16, xmu 0.3, bypass off, KLU, a print step of 10 ns, no estimated wire loads, no tie cell, VDD with or without 0.1 Ohm and 1 pF of cap_cmim, a 200 fF clock load and a kit buffer on the clock.

The stack nodes inside the flops and gates swing 0.3 V beyond the rails at clock edges in the accepted points. With 20 ns clock edges the run also reported ready high for a few nanoseconds at the reset release, which a run of the same edge at a 1 ns print step did not show, so the solution near a failing edge cannot be trusted either.

## Fix

None yet. The cause probably lies in the simulator or the compiled PSP model rather than in the netlist, because the logic passes its Icarus bench both as RTL and as the synthesised cell netlist with the kit's Verilog models. Until the transient completes, the release and ready times at transistor level and the CPU figure for a full run remain open.
