# Pass array layout

hazwake_pass is drawn by `scripts/layout/hazwake_pass.py`, which places the kit's pmosHV PCells (library SG13_dev) one at a time and adds the straps, ties and ports as plain shapes. `make` writes `build/layout/hazwake_pass.gds` and prints the strap resistance, and `make pass-plot` draws `doc/plots/pass_layout.png` from it. The block is 49.8 um by 126.5 um (6302 um2).

![pass array](../plots/pass_layout.png)

## Placement

The 240 pass units are eight rows of one pmosHV each (w 300u, ng 30, l 0.4u), 23.7 um wide and 10 um tall, at a pitch of 12.6 um. Four rows lie below and four above a centre band, and the band's devices are centred between the row centroids, so the sense units sit at the centroid of the array in both directions.

The band holds, from left to right, the limit cascode (w 40u, ng 4), sense_lim, sense_ab and the two small cascodes (w 8u each, xcas_ab and then xcas_ref). sense_lim is the middle finger of a pmosHV with three fingers of 10 um, and its gate lies on the array's vertical centre line. sense_ab is the middle finger of a pmosHV with three fingers of 2 um. In both, the finger on the source side is a dummy with every terminal at VIN, and the finger on the drain side is a dummy with its gate at VIN and both diffusions on the sense drain. The schematic carries the four dummies as drawn.

Each row has one poly strap above its fingers, contacted only under the GATE spine, a vertical Metal1 line at the left edge of the array. A Metal1 runner from the spine feeds the sense_lim gate from below. The dummy and cascode gates are contacted above the band, sense_ab's gate below it.

## Straps

Every source and drain strip of the PCells is widened to 0.3 um of Metal1. Drain strips take their Via1 in the lower half of the row and source strips in the upper half. Above each row lie two straps of Metal2, Metal3 and Metal4 in parallel, joined by via columns every 1.5 um: VOUT (4.9 um tall) over the lower half and VIN (6.7 um tall) over the upper half and the row's n-well tie. The VIN straps reach left and the VOUT straps right, so the two nets interleave as combs. At each side they rise through dense via arrays to a bus of TopMetal1 and TopMetal2, 10.8 um wide over the full height, which carries the VIN or VOUT label.

The sense nets are joined by Metal2 rails across the band (VIN, sab_d, slim_d, SLIM_OUT), a Metal2 link from the reference cascode's source to the VOUT strap above, and a Metal3 rail for VCAS. The signal ports rise to Metal5 lines that run over the upper rows to the top edge.

| Port | Layer | Label at (um) |
|---|---|---|
| VIN | TopMetal2 | (-8.6, 57.35), left bus |
| GATE | Metal5 | (-2.1, 120.92) |
| SAB_GATE | Metal5 | (15.69, 120.92) |
| VOUT | TopMetal2 | (30.4, 57.35), right bus |
| VCAS | Metal5 | (21.92, 120.92) |
| SAB_OUT | Metal5 | (19.14, 120.92) |
| SLIM_OUT | Metal5 | (7.62, 120.92) |

Each strap is sized for 60 mA by the maximum current densities of the SG13G2 Process Specification, section 2.15 (Metal1 0.36 mA for lines up to 0.36 um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut). The script checks the drawn sizes against these and fails below 1.

| Element at 60 mA | Margin |
|---|---|
| VOUT strap, Metal2 alone | 1.31 |
| VIN strap, Metal2 alone | 1.79 |
| TopMetal1 bus | 2.70 |
| TopVia1 under a bus | 11.2 |
| Via4 under a bus | 11.7 |
| Via1 on the strips | 7.2 |
| Metal1 strip, at the edge of its via zone | 1.31 |

## Strap resistance

Extraction gives capacitance only, so the script computes the resistance from the VIN label to the VOUT label from the drawn sizes, with the typical sheet resistances of the SG13G2 Process Specification, section 2.13 (Metal1 110, Metal2 to Metal4 88, TopMetal1 18, TopMetal2 11 mOhm/sq) and the cut resistances of section 2.14 (Cont 17, Via1 to Via4 9, TopVia1 2.2, TopVia2 1.1 Ohm). A strap fed along its length counts a third of its end-to-end resistance, each row takes an eighth of the current, and the buses are fed at their middle. The cuts under the buses are all counted as carrying the full current, which overstates them.

| Part | mOhm |
|---|---|
| TopMetal1 and TopMetal2 buses | 15.6 |
| TopVia2 | 7.6 |
| TopVia1 to Via2 under the VIN bus | 14.2 |
| TopVia1 to Via2 under the VOUT bus | 19.9 |
| VIN straps | 6.1 |
| VOUT straps | 6.9 |
| Via1 on the strips | 16.2 |
| Metal1 strips | 3.3 |
| contacts | 9.8 |
| total | 99.5 |

At 20 mA this is 2.0 mV, within the 10 mV that the dropout budget gives the strap metal.

## Ties

The array sits in one NWell and ThickGateOx rectangle with an n-well tie ring 1 um wide, and a tie strip 1 um wide above every row, strapped to VIN through the VIN straps. No P+ point is farther than about 12 um from an n-well tie (LU.a). A contacted substrate ring 1 um wide runs 1 um outside the well. The block has no N+ area outside the n-well, so LU.b has nothing to measure here, and the substrate ring has no port because the schematic has no ground. The level above must join it to its ground.

## Checks

`signoff run signoff/hazwake_pass.toml` gives the results below. The row pass_ron runs only at ss_cold, where the specification sets dropout. Its bound of 11.8 Ohm is the specification's 250 mV of dropout at 20 mA less the 1% regulation loss (12 mV) and the drawn straps (2 mV). The plan's own budget gives the pass 140 mV, or 7 Ohm, which the array misses (see below). It is measured at VDS 50 mV, because at ss_cold the array does not carry 20 mA in triode at VSG 1.14 V (VDS reaches 1.79 V).

| Check | Result |
|---|---|
| drc (the kit's KLayout deck with its maximal rules) | no violation |
| lvs | 17 devices and 7 ports match |
| pex | 730 fF of wiring |
| pass_ron at ss_cold | 8.67 Ohm against at most 11.8 |
| fault pass_drain_via | caught by lvs |
| rule_lu_b.py | no N+ area outside an n-well, 0 violations |
| rule_wide_space.py | 0 violations |

The on-resistance at VSG 1.14 V and 50 mV from `tclsh scripts/blockrun.tcl CORNER benches/pass_ron.sp` on the schematic is 7.12 Ohm at tt, 8.67 Ohm at ss_cold and 6.15 Ohm at ff_hot. The extraction adds no resistance, so the signoff figure equals the schematic's.

The project's own rule scripts run on the drawn GDS in `make layout-rules`, part of `make test`. `rule_lu_b.py` grows the contacted P+ Activ outside the NWell by 20 um (a 128-sided polygon inside the circle, at most 6 nm short) and reports every N+ part outside that reach. `rule_wide_space.py` finds, on Metal1 to Metal5 and TopMetal2, every space below the rule over a parallel run above the limit that faces a part of the line wider than the limit. Both report each violation with its place and exit 1, and exit 2 when the layout is missing or cannot be read. `tests/layout_rules.test` draws small layouts for them with `tests/cases/layout/draw_boxes.py`.

## Extracted array in the macro

With the layout key of hazwake_pass in a copy of the macro's configuration, `signoff sim` runs the macro's benches on the extracted array and the schematics of the other blocks. The figures below are at tt, from that copy and from the same copy with `--schematic`, with the schematic of hazwake_pass as now (dummies, no estimated gate load).

| Figure at tt | Schematic | Extracted |
|---|---|---|
| PSRR at 10 kHz, 20 mA (dB) | 58.70 | 58.70 |
| PSRR at 1 MHz, 20 mA (dB) | 51.13 | 51.28 |
| phase margin, 0 mA (deg) | 73.08 | 73.49 |
| phase margin, 10 uA (deg) | 65.43 | 65.78 |
| phase margin, 100 uA (deg) | 55.01 | 55.25 |
| phase margin, 1 mA (deg) | 79.46 | 79.75 |
| phase margin, 2 mA (deg) | 87.08 | 87.45 |
| phase margin, 5 mA (deg) | 90.97 | 91.50 |
| phase margin, 10 mA (deg) | 80.90 | 81.54 |
| phase margin, 14 mA (deg) | 74.21 | 74.87 |
| phase margin, 20 mA (deg) | 67.92 | 68.58 |
| crossover, 0 and 20 mA (kHz) | 1.90 and 935.7 | 1.89 and 936.9 |

The extracted wiring puts 204 fF between GATE and VIN, close to the 150 fF that the schematic used to estimate, and 345 fF between VIN and VOUT.

In the loop bench on the extracted array, the operating points at 10 uA, 100 uA and 1 mA failed ("Transient op failed, timestep too small"), so signoff gave no phase margin. The extraction writes each pass finger as a device of its own, 240 in all, and every second one with source and drain exchanged. The same deck with those 120 fingers written the other way round failed only at 0 mA instead, and gave the figures above for 10 uA, 100 uA and 1 mA, equal to the first run's wherever both converged. The schematic converges at every load. The failure therefore lies in the bench's operating point on the larger netlist, not in the wiring, and it still stands.

## Failures met

The first GDS failed M2.b, M3.b and M4.b at the GATE riser above the top row, whose pads lay 0.20 um from the row's VIN strap. The riser was moved up 0.3 um.

The first LVS found two extra devices. The drain-side dummies share the sense drain on both diffusions, but the schematic had every dummy terminal at VIN. The schematic now has them as drawn.

The pass array misses the plan's on-resistance target. At VSG 1.14 V and ss_cold it measures 8.67 Ohm against the 7 Ohm of the budget, so the 2.4 mm of width would have to grow by about a quarter to meet it. The sizes were kept, because the dropout row holds on the extracted array with 108 mV to spare (142.2 mV at ss_cold): GATE falls to about 26 mV in dropout, not to the 0.3 V that the budget assumed, and VSG is larger there.

The loop bench's operating point failed at some loads on the extracted array with KLU. Without KLU it converges at every load and corner (see the note on the bench runs).

The rule tests took two minutes when every case started the klayout program, which needs 1.8 s to start. The rule scripts and the test's drawing helper run in Python with the klayout module instead, and the tests take about 11 s.
