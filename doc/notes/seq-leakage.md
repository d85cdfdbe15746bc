# Sequencer leakage in power-down

The synthesised hazwake_seq draws 533 nA from VDD at ff, 85 C and VDD 1.32 V with EN low and the clock held low, taken at the end of a 3 us transient. That alone is more than the 200 nA that the specification allows for VIN and VDD together in power-down, and the plan budgets 80 nA for the VDD cells and the level-shifter inputs together.

| Corner | VDD current, EN low, clock held |
|---|---|
| tt, 27 C, 1.2 V | 10.7 nA |
| ss, -40 C, 1.08 V | 1.1 nA |
| ff, 85 C, 1.32 V | 533 nA |

The flops carry most of it. A single sg13g2_dfrbpq_1 draws 19.8 nA at ff, 85 C in reset (21.2 nA out of reset), so the 19 flops account for about 380 nA, against 0.5 nA for an sg13g2_nand2_1. The leakage grows by a factor of about 50 from tt at 27 C to ff at 85 C, which the liberty figures at 25 C do not show.

## Fix

None in the block. A 72-cycle count with its two synchronisers needs at least about 12 flops, or about 240 nA, so no smaller netlist meets the budget. The sequencer's supply must be switched off while EN is low (a header device between VDD and the cells), with release and READY held low by always-on gates on EN while it is off. That changes the top level and the power-down bench, and it has not been built.
