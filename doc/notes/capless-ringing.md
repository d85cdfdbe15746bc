# Capless ringing and overshoot at light load and 200 pF

The ringing bench (benches/ringing.sp, CAPLESS high) steps the load by 100 uA with a 20 ns edge, 1 us into a run from the operating point, at each of the nine loads. scripts/post_ringing.tcl cuts the deviation from the final VOUT into lobes where it changes sign, drops lobes under 2% of the largest and the load regulation's offset that is open at the step, and prints the largest ratio of a lobe's peak to the one before (ringing_ratio, at most 0.5) with the case and its first lobe. A run is nine ngspice runs of about 14 s each, most of it the operating point, so the window after the step (60 us at no load down to 4 us from 1 mA) costs little.

## Figures

Ringing bench, schematic with the extracted pass array, sizes of the note on the capless compensation, ratio at each load:

| Corner | C_L | 0 | 10 uA | 100 uA | 1 mA | 2 mA | 5 mA | 10 mA | 14 mA | 20 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50 pF | 0.53 | 0.63 | 0.59 | 0.30 | 0.31 | 0.32 | 0.36 | 0.37 | 0.38 |
| tt | 200 pF | 1.70 | 1.87 | 1.64 | 0.61 | 0.55 | 0.51 | 0.51 | 0.54 | 0.57 |
| ss_cold | 50 pF | 0.60 | 0.62 | 0.54 | 0.29 | 0.29 | 0.32 | 0.36 | 0.39 | 0.41 |
| ss_cold | 200 pF | 1.44 | 1.63 | 1.48 | 0.63 | 0.56 | 0.54 | 0.59 | 0.62 | 0.62 |
| ff_hot | 50 pF | 0.88 | 0.98 | 0.78 | 0.35 | 0.35 | 0.38 | 0.40 | 0.43 | 0.45 |
| ff_hot | 200 pF | 2.16 | 2.27 | 1.79 | 1.33 | 0.62 | 0.56 | 0.55 | 0.55 | 0.58 |

capless_ringing fails at every corner. The step bench with CAPLESS high and 100 pF (schematic, EN at 1 us, clock running, step at 100 us and back at 120 us) gives:

| Corner | Undershoot (mV) | Overshoot (mV) | Lowest READY (% of VDD) |
|---|---|---|---|
| tt | 24.9 | 114.5 | 100 |
| ss_cold | 19.4 | 103.4 | 100 |
| ff_hot | 32.2 | 128.8 | 100 |

capless_undershoot (at most 65 mV) and capless_ready_held are met, and capless_overshoot (at most 100 mV) fails at every corner. A capless step run takes about 3.5 minutes, most of it the 100 us of wake-up and count before the step, which will shrink once the sequencer's capless counts are in.

## Cause

At light load the step is large against the load. At 100 uA, 200 pF and tt, VOUT falls 16.8 mV in the first 50 ns, EAO rises from 0.48 V to 0.61 V and GATE falls 50 mV, so the pass current peaks near 330 uA and VOUT overshoots by 27.5 mV. The amplifier then drives EAO down to 0.07 V, which turns the driver off, and EAO takes about 1.3 us to climb back to 0.49 V. Meanwhile GATE stays within 1 mV and the pass carries a few microamperes more than the load, so VOUT stays high until the amplifier has recovered. The first overdrive of GATE and the amplifier's swing of EAO to the rail, not the small-signal loop, make the second lobe larger than the first. The overshoot on the step from 20 mA to 1 mA behaves differently (see Outcome).

From 1 mA up, the ratio of 0.5 to 0.6 at 200 pF is a ring near 4.5 MHz at 1 mA and 1.5 MHz at 20 mA, which the main loop's margin (62 to 132 deg at tt) does not show. With Cc cut to 0.04 pF it reaches 0.99 at 1 mA, so the COMP path is what damps it.

## Trials

Copies of the ringing bench's case decks at tt and 200 pF (schematic), one size changed at a time:

| Change | 100 uA | 1 mA | 20 mA |
|---|---|---|---|
| none | 1.64 | 0.61 | 0.57 |
| Rc 4.5 kOhm (rppd l 8u) | | 0.80 | 0.62 |
| Cc 1.3 pF | | 0.63 | 0.47 |
| Rm rppd l 8u (about 520 Ohm at tt, over 560 Ohm at ss_cold) | | 0.54 | 0.55 |
| Cc 0.04 pF (plate of 5 um) | | 0.99 | 0.56 |
| Cm 73 pF (plates of 110 um) | 1.14 | 0.39 | 0.41 |
| a 200 kOhm pull-up from VIN to GATE | 6.27 | 0.71 | |
| driver diode load 1:100 (w 24u) | 1.65 | 0.75 | |
| driver diode load 1:50 (w 48u) | 10.3 | 0.86 | |

A larger Cm damps the heavier loads (0.39 to 0.41) at 46% more area, and lowers the margin at no load and ff_hot to 53.5 deg, but leaves the light loads over 1. A stronger pull-up of GATE, by a resistor or a wider driver diode, makes the light loads worse, so the weak pull-up of GATE is not the limit. The second and third attempts below take up the swing of EAO.

## Second attempt

Copies of the 10 uA case at tt and 200 pF show how the overdrive builds up. The step lowers VOUT by 33 mV, and within 80 ns EAO rises by 0.31 V, about the amplifier's mid-band gain (the pair's gm times the 1 MOhm of the series RC) times the error at FB. The driver works in weak inversion at light load, so that swing multiplies its current many times over. GATE falls 130 mV where 72 mV would carry the new load, and VOUT overshoots by 62 mV. EAO then sits under 0.25 V for 5 us. With the driver off, GATE rises only with the current of the driver's diode load (about 0.5 uA) into Cm, and VOUT falls back at about 10 mV/us.

One change at a time on those copies (tt, 200 pF, schematic), ratio and the first two lobes at 10 uA:

| Change | Ratio | Lobes (mV) |
|---|---|---|
| none | 1.87 | -33.0, +61.6 |
| clamp on EAO, nmos follower from VIN with its gate at VBN (w 8u l 0.5u) | 1.85 | -33.4, +61.7 |
| ideal 20 uA from VIN into GATE while EAO is under 0.25 V | 1.34 | -53.4, +28.6, then a limit cycle |
| full tail of 8 uA in the capless mode | 1.99 | -28.0, +55.5 |
| Cc 1 pF (plate of 26 um) | 1.65 | -35.2, +58.1 |
| a second 1 MOhm in parallel with the series RC's resistor | 1.33 | -39.3, +52.2 |
| two more 1 MOhm in parallel (a third of the mid-band gain) | 0.92 | -43.9, +40.5 |

The clamp holds EAO above 0.21 V, where the driver is still off, so it changes nothing. The ideal pull-up of GATE cuts the overshoot but then cycles between the rails of EAO. More tail and a smaller Cc leave the overdrive as it is. A lower mid-band gain is the only change that reduces it, but with the resistor alone the zero of the series RC moves up and the margin at no load falls to 30.9 deg at tt.

The second attempt therefore adds a branch in parallel with the series RC at EAO, switched in only with CAPLESS high: two rppd of 1 MOhm in parallel (500 kOhm) and two 8 pF cap_cmim plates, with an nmos switch (w 2u) at its foot gated by cl_hv. The branch has the time constant of the first, so the zero stays near 20 kHz and the mid-band gain falls to a third. In the 1 uF mode the branch is left open at its foot.

Ringing bench (schematic, run a2_ring), ratio at each load:

| Corner | C_L | 0 | 10 uA | 100 uA | 1 mA | 2 mA | 5 mA | 10 mA | 14 mA | 20 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50 pF | 0.60 | 0.51 | 0.43 | 0.34 | 0.25 | 0.26 | 0.28 | 0.29 | 0.30 |
| tt | 200 pF | 0.93 | 0.95 | 0.60 | 0.37 | 0.37 | 0.38 | 0.37 | 0.37 | 0.38 |
| ss_cold | 50 pF | 0.55 | 0.41 | 0.28 | 0.22 | 0.24 | 0.26 | 0.28 | 0.29 | 0.31 |
| ss_cold | 200 pF | 0.99 | 1.07 | 0.82 | 0.81 | 0.40 | 0.38 | 0.38 | 0.39 | 0.41 |
| ff_hot | 50 pF | 0.57 | 0.58 | 2.61 | 0.70 | 0.42 | 0.29 | 0.32 | 0.33 | 0.35 |
| ff_hot | 200 pF | 0.79 | 0.70 | 0.65 | 0.56 | 0.46 | 1.62 | 1.30 | 1.35 | 1.40 |

Loop bench (schematic, run a2_loop_all), phase margin in degrees at the nine loads:

| Corner | C_L | Margins | Lowest |
|---|---|---|---|
| tt | 50 pF | 53.8 66.9 95.1 100.7 106.2 118.0 124.8 127.0 128.8 | 53.8 |
| tt | 200 pF | 48.7 62.7 91.9 96.2 102.9 117.0 124.5 126.9 128.7 | 48.7 |
| ss_cold | 50 pF | 65.2 78.4 103.0 95.2 104.2 119.4 128.1 130.9 132.9 | 65.2 |
| ss_cold | 200 pF | 59.9 73.8 98.8 86.8 96.6 116.4 127.7 130.8 132.9 | 59.9 |
| ff_hot | 50 pF | 45.1 53.9 84.2 107.6 108.7 117.9 125.1 127.7 129.8 | 45.1 |
| ff_hot | 200 pF | 40.7 50.3 81.7 105.1 106.1 116.7 124.8 127.5 129.6 | 40.7 |

capless_phase_margin fails at ff_hot and 200 pF, at no load, where the crossover (16.7 kHz) falls below the zero near 20 kHz.

Step bench with 100 pF (schematic, runs a2_step and a2_step2):

| Corner | Undershoot (mV) | Overshoot (mV) | Lowest READY (% of VDD) |
|---|---|---|---|
| tt | 34.2 | 128.7 | 100 |
| ss_cold | 26.4 | 113.5 | 100 |
| ff_hot | 44.5 | 147.9 | 100 |

The attempt does not work. The ratio at 1 mA and up falls to 0.37 to 0.38 at tt and 200 pF, but no load and 10 uA stay near 0.95 at tt and 1.07 at ss_cold, and the margin fails at ff_hot. At ff_hot the ratio reads over 1 at 100 uA with 50 pF and from 5 mA with 200 pF, from lobes of a few millivolts or less after the first (a dip of 30.1 mV, then 1.6 mV up and 4.2 mV down at 100 uA). These come from a slow tail (see the third attempt). The overshoot grows, because the loop now answers the 19 mA ramp more slowly.

## Third attempt

The third attempt keeps the branch and doubles its capacitance to four 8 pF plates (32 pF), so the combined zero moves down to about 12 kHz and the margin at no load holds at the lower crossover. On the copies at tt and 200 pF the margin at no load is 57.6 deg at 20 kHz.

Ringing bench (schematic, run a3_ring), ratio at each load:

| Corner | C_L | 0 | 10 uA | 100 uA | 1 mA | 2 mA | 5 mA | 10 mA | 14 mA | 20 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50 pF | 0.59 | 0.43 | 0.28 | 0.26 | 0.25 | 0.28 | 0.30 | 0.31 | 0.32 |
| tt | 200 pF | 0.95 | 1.04 | 0.67 | 0.38 | 0.39 | 0.39 | 1.12 | 0.39 | 0.40 |
| ss_cold | 50 pF | 0.53 | 0.39 | 0.31 | 0.23 | 0.25 | 0.27 | 0.29 | 0.30 | 0.32 |
| ss_cold | 200 pF | 1.02 | 1.16 | 0.87 | 0.43 | 0.41 | 0.39 | 0.39 | 0.40 | 0.42 |
| ff_hot | 50 pF | 0.58 | 0.50 | 1.07 | 0.47 | 0.32 | 0.31 | 0.47 | 0.76 | 0.37 |
| ff_hot | 200 pF | 0.80 | 0.77 | 0.40 | 0.43 | 0.38 | 0.60 | 0.44 | 0.52 | 0.76 |

Loop bench (schematic, run a3_loop), phase margin in degrees at the nine loads:

| Corner | C_L | Margins | Lowest |
|---|---|---|---|
| tt | 50 pF | 62.8 73.9 96.6 100.8 106.3 118.1 124.8 127.1 128.8 | 62.8 |
| tt | 200 pF | 58.1 69.9 93.5 96.3 102.9 117.0 124.5 126.9 128.8 | 58.1 |
| ss_cold | 50 pF | 72.5 82.8 103.6 95.2 104.2 119.4 128.2 130.9 132.9 | 72.5 |
| ss_cold | 200 pF | 67.4 78.3 99.4 86.9 96.6 116.5 127.7 130.8 132.9 | 67.4 |
| ff_hot | 50 pF | 53.1 62.7 87.4 107.8 108.8 118.0 125.2 127.7 129.8 | 53.1 |
| ff_hot | 200 pF | 49.3 59.3 85.0 105.3 106.2 116.8 124.8 127.5 129.7 | 49.3 |

Step bench with 100 pF (schematic, run a3_step):

| Corner | Undershoot (mV) | Overshoot (mV) | Lowest READY (% of VDD) |
|---|---|---|---|
| tt | 34.2 | 129.2 | 100 |
| ss_cold | 26.4 | 113.7 | 100 |
| ff_hot | 44.5 | 148.7 | 100 |

The attempt does not work either. The margin stays above 45 deg (49.3 deg worst, against 55.9 deg before), and the worst ratio at each corner falls to 1.04 to 1.16, but no corner meets 0.5. Both attempts leave a slow tail after the step, with a time constant of some microseconds. It is taken to come from the closed-loop pole next to the series RC's zero, which lies further from the zero at the lower mid-band gain, so that a larger part of the error settles slowly. No pole-zero run confirms this. In a window of 4 us that tail crosses the final value and gives lobes just over the 2% floor, which read as 1.12 at 10 mA (tt, 200 pF, first lobe 1.24 mV, then 0.48 mV, 25 uV and 28 uV) and 1.07 at 100 uA (ff_hot, 50 pF, a second dip of 3.2 mV after an overshoot of 3.0 mV). The overshoot grows to 113.7 to 148.7 mV for the same reason as in the second attempt.

## Outcome

Neither attempt is kept, so the circuit and its figures are those of the sections Figures and Cause above, and capless_ringing and capless_overshoot stay in the pending list.

The overshoot on the step from 20 mA to 1 mA does not behave like the light-load ringing, since a lower mid-band gain reduces the ringing and raises the overshoot. A copy of the step bench's deck at tt that also saves GATE and EAO (schematic, circuit as committed, 114.5 mV) shows where it comes from. During the ramp GATE rises from 0.746 V to 0.999 V by 120.8 us while VOUT rises only 15 mV and EAO falls from 0.72 V to 0.54 V. In the last 0.2 us of the ramp the load falls below a few milliamperes, where the pass needs most of its gate swing, and GATE still lies 140 mV under the 1.140 V that carries 1 mA. VOUT then rises 94 mV by the end of the ramp, and only after that does EAO reach the rail (0.016 V at 121.0 us). GATE rises at about 0.3 to 0.7 V/us, pulled up by the driver's diode load, whose current falls with the pass current, so the pass turns off too late at the end of the ramp.

A remedy for both rows would need a pull-up of GATE that is faster but does not cycle, or a driver that stays out of weak inversion at light load. Neither has been tried.
