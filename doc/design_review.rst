Design review
=============

The design review of the plan raised findings R1 to R10, listed below with the fix that the plan took and the test or run of this project that covers each. A second reading of the plan raised five more cases (C1 to C5), and the review of the second revision, after the first landing, raised D1 to D5 from its measurements and E1 to E5 from a reviewer. The third revision added the capacitor-less option, and its review raised F1 to F5. The fourth revision planned the capless mode's large-signal control, and its review raised G1 to G5. The status of each is that of the sign-off run named in the README, at the three corners, unless it says otherwise.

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
     - Met: the return ratio is at most 0.148 at dc (ss_cold) and 0.015 at the crossover (ff_hot) over the nine loads and three corners, on the extracted pass array. The mismatch samples at 20 mA were not run.
   * - R2
     - high
     - With the amplifier saturated, the adaptive current and the limit fight at EAO, so the limit loop has a right-half-plane pole.
     - The limit sets V_CS, the gate of the driver's series source device, so the amplifier is outside the limit loop.
     - limit bench: both levels, limit loop margin, and a wake into a 0.1 ohm short
     - Met: inrush and normal levels and the limit-loop margin (74 degrees or more) at the three corners, and the short bench (short_current) at 37.8 mA or less. The 1% reference step was not run.
   * - R3
     - high
     - EN just after a CLK edge left the normal level selected for 2 us, and the driver bound exceeded 60 mA before the limit acted.
     - release is low in reset, so the inrush level is the default. V_CS rises from ground at 0.75 V/us on its loop capacitor, and at the inrush level a replica of the driver's source device holds V_CS down.
     - wake bench (peak VIN current), with EN 10 ns before and after a CLK edge and with CLK held; Icarus reset test
     - Met: rows wake_edge_current and wake_clock_held_current at the three corners (39.1 mA at most), on the event view of the sequencer. Icarus reset test passes.
   * - R4
     - high
     - READY was a timer only, so it rose with VOUT far from regulation under load or with VIN late.
     - READY needs the output-good comparator, through a down shifter that reads low without VIN.
     - wake bench with 10 mA and 20 mA loads; wake_vin_late bench; Icarus bench case that READY needs pgood; the logic bench around the model, with the planted fault logic_ready_ungated
     - Met: rows wake_heavy_ready (0, 10 and 20 mA) and vin_late_ready at the three corners; the VIN-late wake-up with VIN rising over 10 us stays at the inrush level (finding D3). Icarus test passes. The logic bench passes in Icarus and Verilator (row logic_bench) and catches the fault in which READY no longer follows pgood.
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
     - Met on the extracted pass array at ss_cold: dropout 142.2 mV, and at the 1% point GATE is 26 mV, the source device has 9.6 mV, sense_lim carries 37 uA and the tail has 126 mV.
   * - R7
     - high
     - The FB node was missing from the pole budget, and a break at FB would report about 53 degrees where the loop has 34 to 41.
     - The loop is broken between VOUT and the divider. Divider of 130 kohm with a feed-forward MIM across the top leg.
     - loop bench with the break at VOUT; step bench
     - Met on the extracted pass array: 55.2 degrees or more over nine loads and three corners, undershoot 11.6 mV or less.
   * - R8
     - medium
     - Load and line errors were under-budgeted, and the trial cut reached 1.29 V at ff, 3.3 V, no load.
     - New accuracy split. A series RC at EAO sets the mid-band gain while the dc gain stays high.
     - accuracy bench printing VOUT at 0, 1 and 20 mA; 30-sample rows at the corner step
     - Met: all 90 samples run, mean less 3 sigma 1.179 V and mean plus 3 sigma 1.226 V (ff_hot). See finding E3.
   * - R9
     - medium
     - A clocked transistor-level sequencer in every bench would take 110 to 270 CPU-minutes.
     - The clock runs only in the wake bench. Every other bench holds it, and those that regulate set the limit level from the bench.
     - bench wall times in the README's CI table
     - Every clocked bench runs the event view (finding D4); the bench times of the CI run are in the README.
   * - R10
     - medium
     - At ff, 85 C, no load, EAO sat at 0.15 V, the worst margin was at a load the plan did not run, and an operating point converged to VOUT at -4.9 V.
     - Nine loads; every operating-point bench checks VOUT and the divider current before it measures.
     - loop bench over nine loads; accuracy bench printing EAO at no load
     - Met: every loop and accuracy run checks VOUT, the divider current and the VIN current before it measures. EAO at no load is 0.203 V at ff_hot (accuracy bench), under the 0.3 V that the fix aimed at; VOUT stays within the rows there, and the loop at no load has 89 degrees at ff_hot.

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
     - wake bench at 10 mA and 20 mA (row wake_heavy_ready); Icarus bench
     - Met: row wake_heavy_ready at 10 and 20 mA, three corners, READY 36.6 us or more after VOUT was within 1%.
   * - C2
     - A pgood threshold of 97% lies inside the legal VOUT range, so a legal part may never raise READY, or drop it during a load step.
     - pgood trips at VOUT 1.08 V (divider tap at VOUT/2.7), below 1.152 V less the 50 mV undershoot and the comparator offset. The timed qualification guarantees the 1% band.
     - pgood block bench (threshold and hysteresis); step bench keeps pgood high
     - Threshold moved. The step bench prints pgood_min, the lowest pgood during the step, which stays at VDD at the three corners. The pgood block bench figures are those of the block note and were not run again.
   * - C3
     - At no load the wake-up overshoot bleeds through the divider alone, so VOUT stays over 1% high for hundreds of microseconds after READY.
     - A 1 mA bleed from VOUT while enabled and still at the inrush level (hazwake_dis), included in the wake-up budget.
     - wake bench at 0 mA (row wake_heavy_ready)
     - Met: row wake_heavy_ready at 0 mA, three corners.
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

Findings after the first landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
     - Status
   * - D1
     - high
     - Power-down at ff_hot read 592 nA, because the sequencer's flops leak about 20 nA each in reset at ff, 85 C.
     - hazwake_psw: a thick-oxide PMOS header switches the sequencer's supply off while EN is low, with a reset hold and always-on isolation gates.
     - powerdown bench at every corner; wake_restart bench (EN low for one clock in the ramp); isolation bench
     - Met: 54 nA at ff_hot in the CI run; rows restart_current, restart_inrush, restart_wake_up and restart_ready at the three corners.
   * - D2
     - medium
     - The power-down split gave the VDD cells 80 nA, which no sequencer of standard cells meets at ff, 85 C.
     - New split: VIN-domain devices 60 nA, header 5, always-on gates and shifter inputs 20, pgood output 5.
     - powerdown bench, printing the VIN and VDD shares
     - Met: the VIN and VDD shares are printed apart (ioff_vin_na, ioff_vdd_na); see the README.
   * - D3
     - high
     - With VIN 100 us after EN the count released the limit before VIN was there, and the wake-up peaked at 73.2 mA.
     - Release needs the count and pgood_stable, and holds until reset.
     - wake_vin_late bench at every corner (rows vin_late_current and vin_late_ready); Icarus bench case
     - Met for VIN rising over 10 us. With VIN stepping up in 1 us after the count, pgood's start-up pulse can be sampled and release the limit at once, so VIN must be up before EN.
   * - D4
     - high
     - Clocked transients of the kit's cell netlists stopped at clock edges and took up to half an hour.
     - Event view of the sequencer in every clocked bench (gate netlist in Icarus through d_cosim, kit cells at transistor level on its pins).
     - wake benches at every corner; make wake-transistor at tt, compared with the event view
     - Met for the wake rows at every corner. The transistor-view wake at tt stopped before the release in three recorded attempts, so the agreement within 1 us is not shown; it stands in the pending list.
   * - D5
     - medium
     - 25 of 90 accuracy samples stopped in dc sweeps, and the dropout bench read low because the capacitor carried part of the load.
     - Accuracy from one dc sweep over a grid of line and load; dropout on a slow ramp with the capacitor current checked (E4).
     - accuracy bench, 30 samples at each corner; dropout bench
     - Met: all 90 samples run; dropout 142.2 mV with 0.12 mA in the capacitor.
   * - E1
     - high
     - Isolation gates that open on EN let a flop that powers up holding 1 reach READY and release while VDD_SEQ rises.
     - The isolation gates open on en_seq, which rises only once VDD_SEQ is up.
     - isolation bench (transistor view, VDD_SEQ from 0 V, flops set to 1 by .ic), rows isolation_ready and isolation_release at every corner; planted fault psw_ready_on_en
     - Met: READY and lim_hv stay under 0.002% of their supplies. With the gate opened on EN, READY reaches 101% of VDD at ss_cold, and the fault is caught.
   * - E2
     - medium
     - The inrush level hung on one small mirror finger, about 17% at 3 sigma.
     - Four mirror fingers of 2u/4u at 1:25 with an 8 uA reference, and the replica at 48 um2.
     - limit bench with 10 samples at tt (inrush_limit) and at ss_cold and ff_hot (inrush_limit_extremes); planted fault ilim_mirror_length
     - Met: 32.3 mA to 39.9 mA, mean less and plus 3 sigma, over the three corners.
   * - E3
     - medium
     - The accuracy grid kept 2.4 V, inside the band where samples stopped, and the cause of the stops was not known.
     - Cause found: the level shifters' bias chains leave their inner nodes to picoamperes below VDD plus a few thresholds. The bias is now one device without inner nodes (see the note on the accuracy sweep).
     - stopped samples of the first landing run again at 2.15 to 2.4 V; accuracy bench with 30 samples at each corner
     - Met: 90 of 90 samples run.
   * - E4
     - medium
     - The dropout ramp of 2.25 mV/us left the capacitor supplying up to 2.25 mA at the 1% point.
     - VIN falls fast to 1.45 V, then at 0.1 mV/us, and the run fails above 0.2 mA in the capacitor.
     - dropout bench at ss_cold
     - Met: 0.12 mA at the 1% point.
   * - E5
     - medium
     - Ten samples of the limit bench with its 40 us wake into a short cost 82 CPU-minutes.
     - The limit bench keeps the two levels and the limit-loop ac sweep; the wake into a short is the short bench with a row of its own.
     - bench wall times in the README's CI table
     - Met: a limit run takes a few seconds; see the README.

Findings on the capacitor-less option
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
     - Status
   * - F1
     - high
     - A capacitor from VOUT into the amplifier's mirror alone closes a local loop (EAO, GATE, VOUT, the capacitor, the mirror) with a gain near 580 at 20 mA and three poles inside it. Its closed-loop poles lie in the right half plane, and the main break at VOUT does not open it, so the loop bench looks fine while the circuit oscillates.
     - hazwake_comp: a Miller capacitor with a nulling resistor across the pass (Cm from GATE, Rm with its PMOS switch to VOUT), and a small capacitor through a resistor into the mirror's diode node (COMP).
     - capless loop bench at nine loads with 50 and 200 pF (capless_phase_margin); capless_ringing, a 100 uA step with a 20 ns edge at each load, each peak under half the one before
     - Partly met: capless_phase_margin at 63.9 deg or more over the nine loads, both capacitances and three corners. capless_ringing is not met (1.83, 1.63, 2.18 at tt, ss_cold and ff_hot, worst at no load or 10 uA with 200 pF) after three recorded attempts, and is pending. The note on capless ringing traces it to EAO swinging to the rail after the first overdrive at light load.
   * - F2
     - high
     - With no load the gate node's conductance is the driver diode's at a two-hundredth of the pass current, a pole near 0.17 MHz under any useful crossover. A minimum load to raise it costs 150 to 270 uA.
     - With Cm across the pass the gate node is the dominant pole, so its light-load conductance moves only that pole, and no minimum load is needed.
     - capless loop at 0 and 10 uA at every corner; capless_quiescent at tt
     - Met: the capless loop keeps 63.9 deg or more at every load and corner. A minimum load of about 15 uA was added later for the wake-up at no load (finding G2), not for the loop, and capless_quiescent reads 32.1 uA at tt with it.
   * - F3
     - high
     - With EN low and CAPLESS high the strap shifter's input stays high, and its bias device draws about 1 uA at ff_hot against the 200 nA power-down row.
     - The strap shifter is fed with CAPLESS AND EN from an always-on gate in hazwake_psw.
     - powerdown bench at ff_hot with CAPLESS high (capless_powerdown_current), VIN and VDD shares; capless_output_discharged at every corner
     - Met: 60.9 nA at ff_hot with CAPLESS high (54.1 nA from VIN and 6.7 nA from VDD in the bench run), and VOUT discharged to 0.004 mV or less at every corner.
   * - F4
     - medium
     - A 100 mV undershoot of the capless step from VOUT at its 3 sigma low end reaches 1.076 V, under the output-good comparator's falling threshold, so READY falls for about ten clocks.
     - capless_undershoot at most 65 mV, and a row that READY stays high through the capless step.
     - capless step at every corner (capless_undershoot, capless_overshoot, capless_ready_held)
     - Partly met: undershoot 18.9 to 31.8 mV and READY held at 99.999 % of VDD or more at every corner. capless_overshoot is not met (102.3 to 127.4 mV against 100 mV) after three recorded attempts, and is pending.
   * - F5
     - medium
     - The capless additions cost about 2,000 CPU-seconds, so CI would exceed its 30 minutes.
     - Capless power-down at ff_hot only, the capless wake at 20 mA as a make target, shorter power-down, isolation and wake runs, and the bench times recorded.
     - clean-clone CI run with its timing table in the CI timing note
     - Partly met: after the runs listed in the note on CI timing were shortened, the clean-clone runs of .ci/run at commits 71bb43d, 24e219a and 4670105 took 22 min 17 s, 23 min 57 s and 20 min 24 s on 8 cores, within the 30 minutes, and 140.9, 151.6 and 127.6 CPU-minutes, around the 150 CPU-minutes set for CI.

Findings on the large-signal capless mode
-----------------------------------------

The plan answered G1 to G5 with a window around the setpoint (a diode boost above it, a pull-down of GATE below it) and an ordered disable. The window was built in transistors and removed after twelve recorded attempts, because it kept the light-load loop cycling after small load steps and left the capless ac benches without an operating point (see the note on the capless window). A 15 uA minimum load in the capless mode stays. The ordered disable in hazwake_comp, the plan's answer to the disable case measured beside G1 and G2, meets capless_off_peak and capless_off_current at every corner (highest VOUT 1.2010, 1.2007, 1.2019 V, its level at EN).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
     - Status
   * - G1
     - high
     - Capless, VIN 1.8 to 3.3 V in 1 us at 1 mA: Cm holds GATE to VOUT, and only the driver's diode load pulls GATE up, so VOUT rises with VIN.
     - The window's boost was tried and removed. The plan's next step, a buffer between the driver and the pass gate with Cm moved to EAO, was not attempted.
     - line bench at 0, 1 and 20 mA (capless_line)
     - Not met: VOUT rises by 1448.3, 1457.0, 1439.4 mV (tt, ss_cold, ff_hot, worst of 0, 1 and 20 mA) against 100 mV; pending with the best figure of the window (+51.9 mV at no load, tt).
   * - G2
     - high
     - Capless wake-up at no load: VOUT overshoots at the end of the ramp and returns over tens of microseconds, so READY rose before VOUT was within 1% at ff_hot.
     - A 15 uA minimum load in the capless mode (hazwake_comp), which raises the driver's diode current about fivefold at no load.
     - wake bench with CAPLESS high and no load, 50 and 200 pF (capless_wake_peak_no_load, capless_ready_no_load)
     - Met: the highest VOUT is at most 1.2317 V and READY comes at least 9.06 us after VOUT is within 1 % at every corner with 50 and 200 pF.
   * - G3
     - medium
     - The slope detector's threshold was a 0.1 uA difference of mirrored currents, with no rest margin at VIN 3.3 V.
     - The detector was dropped in the plan. The window that replaced it compared FB with VREF through offsets built into its pairs (+30.5 and -50.9 mV as VOUT at tt) and never fired at rest in a 50 us hold at nine loads, but it was removed for the reasons above, so no detector or comparator is left to rest.
     - window block bench and hold bench (removed with the window); their figures are in the note on the capless window
     - Closed with the window's removal: nothing in the design can fire at rest.
   * - G4
     - high
     - Capless ringing at 0 to 100 uA with 200 pF: the dip is unchanged by a slope detector, and the second lobe exceeds half the first.
     - The window's error-driven actions were tried. At 200 pF and no load the boost fired on every lobe and the loop cycled for the whole run, so the window was removed.
     - ringing bench at nine loads, 50 and 200 pF (capless_ringing)
     - Not met: largest ratio 1.83, 1.63, 2.18 (tt, ss_cold, ff_hot, worse of 50 and 200 pF); pending.
   * - G5
     - medium
     - capless_overshoot at ss_cold: a detector acting only after VOUT has risen 40 to 110 mV.
     - The window's comparators fired within 49 ns at 20 mV of overdrive (tt), but the release to no load still overshot by about 212 mV, because the window had to stay off above about 0.5 mA of pass current, where the release builds up. Removed with the window.
     - step bench (capless_overshoot) and release bench (capless_release, capless_release_settle, capless_load_on)
     - Not met: capless_overshoot 113.3, 102.3, 127.4 mV, capless_release 334.5, 292.3, 380.4 mV, capless_load_on 114.9, 87.9, 146.6 mV (tt, ss_cold, ff_hot), and VOUT never back within 1 % after the release; all pending.

