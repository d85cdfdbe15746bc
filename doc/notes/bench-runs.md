# Bench runs: one analysis a process, operating points and run times

## Event view in a single analysis

The sequencer's event view runs the gate netlist in Icarus through d_cosim, and Icarus runs one simulation in a process. A second analysis in the same ngspice run finds no co-simulator ("mismatched XSPICE/co-simulator input counts: 3/0"), so every deck that includes the event view runs exactly one analysis. The benches are written for that:

| Bench | View | Analyses |
|---|---|---|
| wake, wake_vin_late, wake_restart, short | event | one transient |
| accuracy | event | one dc sweep over the grid of line and load |
| step, dropout | event | one transient, checked at its start |
| psrr | event | one ac sweep; keepopinfo keeps its operating point for the check |
| limit | event | scripts/run_cases.tcl runs the deck once for each level |
| loop | event | scripts/run_cases.tcl runs the deck twice for each of nine loads, the main loop and the adaptive path |
| quiescent, powerdown, powerup, isolation | transistor | one transient each, clock held |

scripts/run_cases.tcl is a command bench of signoff. It writes one deck for each case from the bench's deck, with signoff's header and cell netlist (the extracted pass array where it is drawn) and the top netlist without its leaf includes, runs them one after the other in the run folder, and fails on any ngspice error. The adaptive run of the loop bench reads the main loop gain of the run before it from main.raw, so post_loop.tcl gets both in one file as before.

With the transistor view one operating point of the macro took 8 to 18 s, because gmin stepping has to walk through the latches of 19 flops, and at ss_cold with mismatch it failed every stepping method after about 4 minutes. The limit bench then took about 60 s a run and the loop bench 134 s at tt and over 15 minutes at ss_cold. On the event view a limit run takes about 3 s and a loop run about 21 s, with the same figures at tt (55.008 degrees at 100 uA, 35.08 mA and 51.04 mA).

## Other failures met

- KLU lost the operating point of the extracted pass array at no load and at 1 mA in the loop bench ("Transient op failed"), while the sparse solver converged in 3 s. The loop and psrr benches no longer use KLU.
- With maxord=1, ngspice 45 writes past a heap block with any XSPICE bridge, so the event view sets maxord=2 for every deck that includes it (see the note on the event view).
- The first run_cases.tcl ran ngspice in the project's root, which left case.dat and the event view's link there. It now works in signoff's run folder.

## Dropout ramp

The dropout bench holds VIN at the corner's value for 20 us, takes it to 1.45 V in 20 us and then down at 0.1 mV/us to 1.3 V. The output capacitor then carries about 0.12 mA at the 1% point (ss_cold), and the run fails where it carries more than 0.2 mA. The reading is 142.2 mV, against 133.5 mV from the ramp of 2 mV/us before, which read low because the capacitor supplied part of the load (case E4).
