# Sequencer timing

hazwake_seq counts rising edges of clk. EN low clears every flop at once through the reset synchroniser, and its release takes two edges. Every output is a flop output, so release and READY cannot glitch.

Release rises on the first edge at which the count has reached RELEASE_COUNT and pgood_stable is high, and stays high until EN falls. One high sample of pgood is enough, so a short pulse of pgood while the VIN-domain bias starts can release the limit with VOUT still low. READY rises on the edge after release once pgood has been high for QUALIFY_COUNT clocks, and falls on the edge at which pgood_stable falls. Both are low in reset.

| Event | Rising edge of clk, counted from EN |
|---|---|
| en high seen by the first reset flop | 1 |
| reset_n high | 2 |
| release high, pgood_stable already high | RELEASE_COUNT + 2 = 74 |
| READY high, pgood already qualified | RELEASE_COUNT + 3 = 75 |

| Event | Rising edge of clk, counted from pgood |
|---|---|
| pgood high seen by the first pgood flop | 1 |
| pgood_stable high | 2 |
| release high, count already done | 3 |
| READY high at the earliest | QUALIFY_COUNT + 2 = 42 |
| READY low after pgood falls | 2 |

With pgood early, READY follows release by one clock. With pgood late, release follows pgood by two to three clocks and READY by 41 to 42 clocks (41 to 42 us at 1 MHz). A pgood low for a single sampled edge restarts the qualification but leaves release high. EN low, also for less than a clock, clears both outputs at once and restarts the count from reset.

## Netlist

Yosys maps the RTL to 60 cells of sg13g2_stdcell (1326 um2): 19 sg13g2_dfrbpq_1, 40 single-drive gates and one sg13g2_tiehi. The RTL port rel appears as the pin release of the SPICE subcircuit, because release is a reserved word in SystemVerilog.

The Icarus testbench (`make logic-icarus logic-icarus-gates`) runs on the RTL and on the cell netlist with the kit's Verilog models. It checks the release and READY edges with pgood before and after the count, pgood during the count but too late to qualify by the release, pgood lost before the count, pgood dropping after READY, EN low for one clock and for 100 ns in the middle of the count, EN pulses across a clock edge, EN next to a clock edge and a held clock. Every reset is checked for unknown outputs. Verilator lints the RTL and the testbench (`make seq-lint`).

## Event-view runs

The block bench benches/blocks/seq_event.sp runs the netlist through the event view. At tt, ss_cold and ff_hot, release rises at edge 74 and READY at edge 75 with pgood early, and release 2.5 us and READY 41.5 us after a late pgood (see the note on the event view).

## Transistor-level runs

The transistor-level block bench benches/blocks/seq.sp has not run through at any corner (see the note on the sequencer's timestep failure). Its READY check still expects the edge of 75.5 us, two edges after release, which was the timing before release waited for pgood. The wake runs of the macro recorded in the README were made with that earlier netlist as well.
