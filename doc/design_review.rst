Design review
=============

The design review of the plan raised findings R1 to R10, listed below with the fix that the plan took and the test or run of this project that covers each. A second reading of the plan raised five more cases (C1 to C5), listed after them. The status is that of the runs named in the README's table of results, schematic at tt.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - high
     - The sense_ab current into the error amplifier's tail is positive feedback. With the load devices at the driver's current density its return ratio reaches 0.9 at 20 mA, and a step rings.
     - Adaptive share clamped at 8 uA (half the tail at 20 mA), low-passed near 20 kHz (800 kohm of rppd into the sense_ab gate, 10 pF to VIN), load devices in weak inversion.
     - loop bench, ab_ratio_dc and ab_ratio_ugf at nine loads
     - Met at tt: the return ratio is at most 0.088 at dc and 0.008 at the crossover over the nine loads. Corners open.
   * - R2
     - high
     - With the amplifier saturated, the adaptive current and the limit fight at EAO, so the limit loop has a right-half-plane pole.
     - The limit sets V_CS, the gate of the driver's series source device, so the amplifier is outside the limit loop.
     - limit bench: both levels, limit loop margin, and a wake into a 0.1 ohm short
     - Met at tt: 34.9 mA and 50.3 mA, limit-loop margin 107 and 88 degrees, 36.2 mA into the short. Corners open.
   * - R3
     - high
     - EN just after a CLK edge left the normal level selected for 2 us, and the driver bound exceeded 60 mA before the limit acted.
     - release is low in reset, so the inrush level is the default. V_CS rises from ground at 0.75 V/us on its loop capacitor, and at the inrush level a replica of the driver's source device holds V_CS down.
     - wake bench (peak VIN current); make target wake-cases with EN 10 ns before and after a CLK edge and with CLK held; Icarus reset test
     - Icarus reset test passes. With CLK held the macro wakes at the inrush level (36.7 mA peak) and READY stays low. The runs with EN 10 ns before and after a CLK edge stopped at a clock edge (ngspice) after the ramp had begun, with 36.3 mA peak up to the stop. Open in the pending list.
   * - R4
     - high
     - READY was a timer only, so it rose with VOUT far from regulation under load or with VIN late.
     - READY needs the output-good comparator, through a down shifter that reads low without VIN.
     - make target wake-cases with 10 mA and 20 mA loads and with VIN 100 us late; logic bench case that READY needs pgood
     - Icarus test passes. With VIN 100 us late READY came 40.2 us after VOUT was within 1%, but the wake ran at the normal level and peaked at 73.2 mA (unmet, fix not built). The 10 mA and 20 mA runs stopped at a clock edge (ngspice) before READY, with READY low up to the stop. Open in the pending list.
   * - R5
     - medium
     - The 1% band had no centre, so a corner with a systematic error never entered it.
     - The band is centred on the settled VOUT of the same run (mean of the last 10 us, moving less than 1 mV).
     - tests/measure.test: settle to 1.214 V, 40 mV overshoot, a ramp that never settles
     - Passes (58 tests).
   * - R6
     - medium
     - At the dropout point the pass is in triode while the sense units are saturated, so the limit acts early and the amplifier runs out of headroom.
     - Pass sized for VSG 1.14 V, sense drains held near VOUT by cascodes, input pair W/L 40.
     - dropout bench at ss_cold, printing GATE, the source device's VDS, the sense_lim current and the tail VSD at the 1% point
     - Met on the schematic at ss_cold in the CI sign-off run: dropout 133.5 mV, and at the 1% point GATE is 27 mV, the source device has 9.5 mV, sense_lim carries 34 uA and the tail has 121 mV. Extracted pass array open.
   * - R7
     - high
     - The FB node was missing from the pole budget, and a break at FB would report about 53 degrees where the loop has 34 to 41.
     - The loop is broken between VOUT and the divider. Divider of 130 kohm with a feed-forward MIM across the top leg.
     - loop bench with the break at VOUT; step bench
     - Met at tt: 55 to 91 degrees over nine loads, undershoot 8.9 mV. Extracted pass array open.
   * - R8
     - medium
     - Load and line errors were under-budgeted, and the trial cut reached 1.29 V at ff, 3.3 V, no load.
     - New accuracy split. A series RC at EAO sets the mid-band gain while the dc gain stays high.
     - accuracy bench printing VOUT at 0, 1 and 20 mA; 30-sample rows at the corner step
     - Run at tt without mismatch: 1.1980 V to 1.2054 V. In CI, 25 of 90 mismatch samples stop in a dc sweep. Open in the pending list.
   * - R9
     - medium
     - A clocked transistor-level sequencer in every bench would take 110 to 270 CPU-minutes.
     - The clock runs only in the wake bench. Every other bench holds it, and those that regulate set the limit level from the bench.
     - bench wall times in the README's CI table
     - CI took 52 minutes on 8 cores, over the 30 aimed at; the bench times are in the README. Open.
   * - R10
     - medium
     - At ff, 85 C, no load, EAO sat at 0.15 V, the worst margin was at a load the plan did not run, and an operating point converged to VOUT at -4.9 V.
     - Nine loads; every operating-point bench checks VOUT and the divider current before it measures.
     - loop bench over nine loads; accuracy bench printing EAO at no load
     - Run at tt: nine loads, EAO 0.396 V at no load (block run of the accuracy bench). The loop bench meets 45 degrees at all three corners in the CI sign-off run; EAO at ff_hot has not been read.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25 10

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Status
   * - C1
     - The release count was set from a 1 mA wake-up. Woken into 10 or 20 mA, VOUT crosses a 97% pgood threshold late, and READY follows the crossing by two clocks while VOUT is still outside 1%.
     - READY waits for pgood to stay high for 40 counted clocks, longer than the slowest settling from its threshold (30 us at 4 mA of net charge current plus 10 us of handover).
     - make target wake-cases at 10 mA and 20 mA; Icarus bench
     - Logic changed, Icarus test passes. At 20 mA VOUT was within 12 mV of 1.2 V from 55.5 us and READY still low when the run stopped at 65.5 us. READY itself was not reached, so open in the pending list.
   * - C2
     - A pgood threshold of 97% lies inside the legal VOUT range, so a legal part may never raise READY, or drop it during a load step.
     - pgood trips at VOUT 1.08 V (divider tap at VOUT/2.7), below 1.152 V less the 50 mV undershoot and the comparator offset. The timed qualification guarantees the 1% band.
     - pgood block bench (threshold and hysteresis); step bench keeps pgood high
     - Threshold moved. The pgood block bench figures are those of the block note (run before the level-shifter change, not run again). The step bench does not record pgood yet, so a drop during a step is not tested.
   * - C3
     - At no load the wake-up overshoot bleeds through the divider alone, so VOUT stays over 1% high for hundreds of microseconds after READY.
     - A 1 mA bleed from VOUT while enabled and still at the inrush level (hazwake_dis), included in the wake-up budget.
     - make target wake-cases at 0 mA
     - Bleed built. The 0 mA run stopped at a clock edge (ngspice) at 27.5 us, before the overshoot. Open in the pending list.
   * - C4
     - With VIN present and VDD absent, a low level-shifter output is held only by charge and can drift high in milliseconds.
     - A VIN-domain keeper on OUT gated by OUTB, and a weak bias of OUTB towards VIN, so OUT low is the only stable state without VDD.
     - ls_powerup block bench: VDD at 0 V, OUT forced high, must return low
     - Keeper and bias built. The project's row ls_off_without_vdd (ls_powerup bench, latch started in the wrong state, VDD at 0 V) passes at all three corners in the CI sign-off run. The macro had started with en_hv high in the powerup bench, fixed with output inverters (see the level-shifter note).
   * - C5
     - The quiescent bench could read VIN current while the pass is off after a no-load wake-up, and miss the divider's share.
     - The quiescent bench starts from an operating point in regulation and refuses to print its figure unless the output capacitor's current is below a tenth of the divider's.
     - quiescent bench
     - The quiescent bench now starts in regulation from an operating point, holds the clock and refuses its figure unless the output capacitor current is below a tenth of the divider current. 20.2 uA at tt.
