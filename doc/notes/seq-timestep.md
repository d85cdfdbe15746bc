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

RUN_RESULT

The cause lies in the simulator or the compiled PSP model and not in the netlist, because the logic passes its Icarus bench on the RTL and on the synthesised cell netlist with the kit's Verilog models. It stays open as a tool item in the pending list.
