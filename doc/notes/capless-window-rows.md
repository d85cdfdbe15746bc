# Rows of the capless window

The window comparators of hazwake_win switch the driver's boost above the setpoint and its second amplifier device below it. Five rows, all with CAPLESS high, judge the window from three benches.

| Row | Bench | Figure | Limit |
|---|---|---|---|
| capless_load_on | release | load_on_undershoot_mv | at most 100 mV |
| capless_release | release | release_overshoot_mv | at most 100 mV |
| capless_release_settle | release | release_settle_us | at most 10 us |
| capless_window_rest | ringing, 50 and 200 pF | window_rest_na | at most 50 nA |
| capless_window_firings | hold, 50, 100 and 200 pF | window_firings | at most 0 |

## Measurements

The release bench runs the load-on case (no load to 20 mA) and then the release (20 mA to no load), each from an operating point in regulation with the ramp from 1 us to 2 us and 100 pF through 1 Ohm. The level of each case is the mean of VOUT over the 0.5 us before its ramp. The release settles into the band of 1% around the load-on case's level, which is the no-load level of the same corner, and its settling time runs from the end of the ramp to the last entry into that band. VOUT outside the band at the end of the run prints `release_settle_us = failed`, which the row cannot pass. Both cases write the load current, and post_release.tcl fails when the load-on case's load does not rise by 10 mA or the release's does not fall by as much, so cases given in the wrong order cannot measure the wrong edge.

The ringing bench writes the drain currents of the boost device (xdrv.xboost) and of the pull-down switch (xdrv.xpd_sw). Their mean magnitudes from 0.2 us to the step at 1 us are printed for each load as boost_rest_na and pull_rest_na, the largest of each as boost_rest_max_na and pull_rest_max_na, and the larger of those two as window_rest_na. They are leakage of picoamperes, so the bench lists window_rest_na in as_printed.

The hold bench holds each of the ringing bench's nine loads for 50 us from regulation, with no step. A firing is a fall of the boost switch's gate or a rise of the pull-down switch's gate through half of VIN, and a gate already past that level at the first point counts as one. window_firings is the largest count of both together over the loads. A firing is counted only if a time point falls inside it, so the 50 ns step ceiling is about one comparator delay (50.1 ns to fire and 47.4 ns to release for the upper comparator in the window block bench at tt).

## Figures

From `signoff sim` of each bench, schematic with the extracted pass array. The window rest currents at ss_cold and ff_hot and at tt with 200 pF come from the ringing deck with its transient cut at 1.01 us, run through scripts/run_cases.tcl with each corner's header. At tt with 50 pF that cut deck gives the same currents as the full ringing bench.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| no-load level (V) | 1.2034 | 1.2023 | 1.2061 |
| load_on_undershoot_mv | 3003.9 | 1060.7 | 777.0 |
| release_overshoot_mv | 320.5 | 253.2 | 876.4 |
| release_settle_us | 11.54 | failed (1.2168 V at 21 us) | 14.78 |
| window_rest_na, 50 and 200 pF (boost, pull-down) | 0.0018 (0.0018, 0.0012) | 1.6e-7 (9.5e-11, 1.6e-7) | 0.94 (0.94, 0.57) |
| window_firings, 50, 100 and 200 pF | 0 | 0 | 0 |

The load-on case does not end in regulation. VOUT falls 93 mV in the first 32 ns of the ramp at tt, because at no load the driver starts from the diode load's 50 nA. The pull-down then fires, and the two comparators take turns for the rest of the run (48 rises of the pull-down switch's gate at tt, 134 at ss_cold), with VOUT down to -1.80 V at tt. The release leaves the boost on for about 5 us and then returns to the band slowly, and its VOUT is still rising at the end of the run at tt, so the band may be left again after it. With no step the window never fires in 50 us at any load, corner or capacitance.

The ringing bench's figures are those of the step alone and do not change with the saved currents (the 1 mA case at tt with 50 pF gives the same VOUT at every point with and without them). At tt with 50 pF the 10 uA case rings between the two thresholds for the whole 30 us after its step (VOUT from 1.176 V to 1.225 V), and the worst ratio is 3.80 in the 100 uA case.

## Run times

CPU time of `signoff sim` on a shared machine, for every case of the bench at one corner.

| Bench | tt | ss_cold and ff_hot |
|---|---|---|
| release, 2 runs | 271 s | 1481 s together |
| hold, 9 runs at each of three capacitances | 303 s | 625 s together |
| ringing, 9 runs at 50 pF | 1246 s, about 800 s of it in the 10 uA case | |
