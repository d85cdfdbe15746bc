# Event order in the logic bench

The first cut of the sequencer's bench around the real-number model clocked the sequencer on the model's own time grid. The model steps every 10 ns from time 0, and the clock's rising edges fell at 0.5 us and every microsecond after, so every clock edge shared a time with a model step. Two Icarus compiles of the same sources then printed different VIN current peaks for the VIN-late frame (51.120 mA and 51.097 mA). A flop that samples pgood in the step where the model changes it sees the old or the new value depending on the order in which the simulator runs the events of one time, and that order changed between compiles.

The clock, EN and every other stimulus of the bench now run 5 ns off the model's grid, and the bench samples its signals 2 ns after each model step, so no two of these share a time. After the change, Icarus compiles with and without -Wall and the Verilator build printed the same frame figures. The reset test drives EN low 1 ns after power-up rather than at time 0, for the same reason: at time 0 the flops may not yet be waiting for the edge of EN.
