# Capless wake-up kick from the charge on Cm

In the first cut of hazwake_comp, node m (the joint of Cm and Rm) was tied to GATE whenever cl_hv was low, which includes the whole time EN is low, because the strap shifter is fed with CAPLESS AND EN. GATE sits at VIN while disabled, so Cm held no charge. At EN with CAPLESS high the Rm switch closed and pulled m from VIN to the discharged VOUT, and Cm carried that step onto GATE before the bias and the amplifier had started. The pass turned on hard: the capless wake bench (1 mA, 100 pF, event view) read a highest VOUT of 2.55 V and a peak VIN current of 83.9 mA at ff_hot, against 1.26 V and 60 mA.

m is now held at ground by a small nmos at en_hvb while EN is low, so Cm already holds the off state (GATE at VIN, VOUT at ground) when the switch closes. The tie of the 1 uF mode goes through a second pmos at en_hvb, so it acts only while enabled. In the 1 uF mode that tie then charges m from ground to GATE after EN. Node m and the switch side of Rm carry only wiring and the switches' junctions (under 1 pF), small against the pass array's gate, and the 1 uF wake-up does not move.

| Run (schematic, wake bench) | t_wake_us | vout_peak_v | iin_peak_ma |
|---|---|---|---|
| ff_hot, capless, 100 pF, first cut | 4.53 | 2.5492 | 83.90 |
| ff_hot, capless, 100 pF | 4.72 | 1.2005 | 2.27 |
| tt, capless, 100 pF | 6.38 | 1.1996 | 2.07 |
| tt, 1 uF, before | 36.78 | | |
| tt, 1 uF | 36.79 | | 36.88 |

The 1 uF wake at tt keeps a ready margin of 39.47 us (39.465 us after the change). READY figures of the capless wake wait for the sequencer's capless counts and are not given here.

The step at the release (the 1 mA bleed switched off in a few nanoseconds, about 51 mV at tt on the first cut) is not yet changed. It stays inside the 10 us wake-up only if the release comes before VOUT has entered its band or the step stays within 12 mV. Slowing the bleed's switch-off in the capless mode is the likely fix.
