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

At light load the step is large against the load. At 100 uA, 200 pF and tt, VOUT falls 16.8 mV in the first 50 ns, EAO rises from 0.48 V to 0.61 V and GATE falls 50 mV, so the pass current peaks near 330 uA and VOUT overshoots by 27.5 mV. The amplifier then drives EAO down to 0.07 V, which turns the driver off, and EAO takes about 1.3 us to climb back to 0.49 V. Meanwhile GATE stays within 1 mV and the pass carries a few microamperes more than the load, so VOUT stays high until the amplifier has recovered. The first overdrive of GATE and the amplifier's swing of EAO to the rail, not the small-signal loop, make the second lobe larger than the first. The overshoot on the step from 20 mA to 1 mA is taken to have the same cause, which is not yet confirmed on the step bench.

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

A larger Cm damps the heavier loads (0.39 to 0.41) at 46% more area, and lowers the margin at no load and ff_hot to 53.5 deg, but leaves the light loads over 1. A stronger pull-up of GATE, by a resistor or a wider driver diode, makes the light loads worse, so the weak pull-up of GATE is not the limit. What remains to try is to keep EAO from swinging to the rail after the first overdrive (a clamp on EAO, or a smaller or slower Cc path into COMP at light load), with the loop, ringing and step benches at every corner. Until then capless_ringing and capless_overshoot stand in the pending list.
