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

The block bench was run once at each corner with tran 100n 100u. None completed (see the note on the timestep failure), so the edge times were not measured. Release and READY stayed low up to the stop at every corner.

| Corner | Stopped at | CPU time | CPU per simulated us |
|---|---|---|---|
| tt | 36.0 us | 62 s | 1.7 s |
| ss_cold | 14.0 us | 151 s | 10.8 s |
| ff_hot | 1.5 us | 9.7 s | not measured |

Other runs at tt with changed options took 1.3 to 2.3 s per simulated microsecond until they stopped, and gear integration with reltol=1e-4 took 4.1 s. The same netlist with its counters held ran the full 100 us in 88 s (0.9 s per microsecond). A full 100 us wake run with the clock running would thus take about 3 CPU-minutes at tt and about 18 at ss_cold, for the sequencer alone.
