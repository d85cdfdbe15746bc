# Sequencer timing

hazwake_seq counts rising edges of clk. EN low clears every flop at once through the reset synchroniser, and its release takes two edges. Every output is a flop output, so release and READY cannot glitch.

| Event | Rising edge of clk |
|---|---|
| en high seen by the first reset flop | 1 |
| reset_n high | 2 |
| release high | RELEASE_COUNT + 2 = 74 |
| READY high, pgood already qualified | RELEASE_COUNT + 4 = 76 |

| Event | Rising edge of clk, counted from pgood |
|---|---|
| pgood high seen by the first pgood flop | 1 |
| pgood_stable high | 2 |
| READY high at the earliest | QUALIFY_COUNT + 2 = 42 |
| READY low after pgood falls | 2 |

READY therefore follows a rise of pgood by 41 to 42 us at 1 MHz, and follows release by exactly two clocks. A pgood low for a single sampled edge restarts the qualification. In the block bench EN rises at 0.2 us and the clock edges fall at 0.5 us plus whole microseconds, so release is due at 73.5 us and READY at 75.5 us.

## Netlist

Yosys maps the RTL to 60 cells of sg13g2_stdcell (1337 um2): 19 sg13g2_dfrbpq_1, 40 single-drive gates and one sg13g2_tiehi. The RTL port rel appears as the pin release of the SPICE subcircuit, because release is a reserved word in SystemVerilog. The Icarus bench passes on the RTL and on the cell netlist with the kit's Verilog models.

## Transistor-level runs

The block bench benches/blocks/seq.sp has not run through at any corner (see the note on the sequencer's timestep failure). In the macro, the wake bench of the sign-off run at tt ran its 100 us with the sequencer at transistor level. EN rises at 2.25 us, release rises at the edge of 75.5 us (edge 74, where the 1 mA bleed turns off), and READY at the edge of 78.5 us. READY is then set by the qualification and not by the count: VOUT passed 1.08 V near 35.9 us, the edge of 36.5 us was the first to see pgood, and READY followed 42 edges later. The wake bench at ff_hot ran through as well, and at ss_cold it stopped at 29 us.
