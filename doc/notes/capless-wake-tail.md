# Capless wake-up: the slow tail of the EAO network

With the bleed removed from the capless mode, the capless wake bench at ss_cold (1.2 kOhm, 100 pF, run to 60 us) read 10.61 us against the 10 us of capless_wake_up, and a 40 us run failed its settled check, because VOUT still rose by 1.2 mV over its last 10 us. VOUT reaches 1.17 V 6 us after EN and then creeps up by another 30 mV with a time constant near 15 us. At ff_hot with no load the same tail came after a 1.239 V overshoot.

## Cause

The series RC at EAO (1 MOhm and 8 pF, a zero near 20 kHz) sets the amplifier's mid-band gain under its dc gain. In the capless mode its pole and zero form a doublet inside the loop's bandwidth, and the doublet's residue settles with the RC's own time constant, about 8 us, stretched by the amplifier's output resistance.

## Fix

In the capless mode only part of the capacitor stays: 3 pF of it sits behind an NMOS switch gated by cl_hvb, so the 1 uF mode keeps its 8 pF and the capless mode has 5 pF, a zero near 32 kHz. Trials on the schematic, capless loop bench at 200 pF (lowest phase margin of the nine loads, no load in each case) and capless wake bench at ss_cold and 1.2 kOhm:

| Capacitance in the capless mode | Margin tt (deg) | Margin ss_cold (deg) | Margin ff_hot (deg) | Wake-up ss_cold (us) | Wake-up ss_cold, no load (us) |
|---|---|---|---|---|---|
| 8 pF (no switch) | 61.5 | 67.3 | 55.9 | 10.61 (60 us run) | |
| 0.6 pF | | 35.2 | | 5.53 (60 us run) | |
| 3 pF | 46.2 | 56.1 | 45.8 | 6.49 | 6.42 |
| 5 pF | 54.3 | 63.3 | 50.2 | 7.82 | 10.39 |

The zero trades the no-load margin against the tail. 5 pF keeps the margin above 50 deg at every corner and the wake-up at 1 mA under 8 us. At no load and ss_cold the capless wake-up then takes 10.39 us, which the rows do not cover, because capless_wake_up is set at 1 mA.

At ff_hot with no load the capless wake-up overshoots to 1.234 V about 6 us after EN and then settles with the same slow tail (1.2067 V at 38 us), so its 40 us run reads as not settled. With 1.2 kOhm at ff_hot it is in its band after 4.55 us. The 1 uF mode is unchanged: the loop bench at tt gives 55.22 deg at worst (55.20 deg before).
