# Capless compensation sized on the loop bench

With CAPLESS high, hazwake_comp places Cm with its nulling resistor across the pass and a small Cc from VOUT into the amplifier's mirror (COMP). hazwake_ea switches seven of its sixteen tail units out and shorts the adaptive share's diode, so the amplifier runs on 4.5 uA of tail with no adaptive share. In the 1 uF mode every one of these parts is switched out.

| Part | Devices | Value | Switched by |
|---|---|---|---|
| Cm | four cap_cmim plates, 91 um square | 50 pF | |
| Rm | rppd w 5u l 6u, transmission gate (pmos w 300u, nmos w 40u) | 357 to 457 Ohm with the switch (comp_rm) | pmos at cl_hvb, nmos at cl_hv |
| Cc | cap_cmim 45 um square | 3 pF | |
| Rc | rppd w 0.5u l 3u, nmos switch w 20u | about 2 kOhm with the switch | nmos at cl_hv; cc_b grounded at cl_hvb |
| amplifier tail | nine units always on, seven behind a pmos switch | 8 uA, 4.5 uA capless | pmos at cl_hv |
| adaptive share | nmos across the share's diode, w 2u | off while capless | cl_hv |
| node m | nmos to ground at en_hvb, tie to GATE through two pmos at cl_hv and en_hvb | | see the note on the capless wake-up kick |

## Phase margin

Loop bench, schematic with the extracted pass array, CAPLESS high, phase margin in degrees at the nine loads (0, 10 uA, 100 uA, 1, 2, 5, 10, 14 and 20 mA):

| Corner | C_L | Margins | Lowest |
|---|---|---|---|
| tt | 50 pF | 70.5 80.4 97.6 101.1 114.5 126.3 130.3 131.5 132.4 | 70.5 |
| tt | 200 pF | 61.5 72.5 90.2 83.7 108.6 126.1 130.3 131.5 132.4 | 61.5 |
| ss_cold | 50 pF | 78.4 88.0 83.9 97.8 113.8 130.4 135.3 136.6 137.4 | 78.4 |
| ss_cold | 200 pF | 68.5 78.8 67.3 70.4 88.5 129.9 135.5 136.7 137.6 | 67.3 |
| ff_hot | 50 pF | 62.8 71.4 93.8 101.7 112.3 126.1 131.0 132.4 133.5 | 62.8 |
| ff_hot | 200 pF | 55.9 65.2 89.2 89.6 101.1 125.8 131.0 132.4 133.5 | 55.9 |

The lowest margin is at no load and ff_hot, where the crossover (29 kHz) lies near the zero of the amplifier's series RC (20 kHz). A smaller tail lowers it further (about 52 deg with five units left on, at 22 kHz). Margins over 90 deg at the heavier loads come from the Cc path, which leads in phase there. The break at VOUT leaves the Miller and COMP loops closed, so these figures alone do not show their damping (see the note on capless ringing).

Rm, comp_rm block bench, schematic: 427.5 Ohm at tt, 457.3 Ohm at ss_cold, 356.9 Ohm at ff_hot.

In the 1 uF mode the loop bench at tt gives a lowest margin of 55.216 deg (at 100 uA) before these changes and 55.198 deg after, so the switched-out compensation moves it by 0.02 deg. The step bench at tt in the 1 uF mode reads 8.8111 mV of undershoot before and 8.8112 mV after, and the 1 uF wake at tt 36.79 us before and after.

## Failures met on the way

**First cut at 200 pF.** The first cut (Cm 50 pF, Rm with a pmos switch alone, Cc 3 pF through a 4 kOhm rppd and a w 2u nmos switch, amplifier unchanged) gave on the loop bench a lowest margin of 36.0 deg at tt and 19.5 deg at ss_cold with 200 pF, both at 20 mA, and 7 of 9 loads under 45 deg at ss_cold. At 50 pF tt was 75.4 deg and ss_cold 48.3 deg. There were three causes.

- The amplifier's mid-band gain sets the Miller loop's crossover through the driver's transconductance over Cm, and the output pole sits at the pass transconductance over C_L. Both follow the load in weak inversion, so their ratio does not, and with the 8 uA tail and the adaptive share the crossover reached the output pole at 0.1 to 1 mA with 200 pF (38.6 deg at 100 uA, ss_cold, on a copy of the loop bench's case deck with an ideal Rm and Cc). Seven tail units and the adaptive share are switched out in the capless mode.
- The Rm switch was a pmos alone with its well at VIN. At VIN 3.3 V its threshold rises with 2.1 V of reverse bias, and comp_rm read 2.0 kOhm at ff_hot (531 Ohm at tt, 566 Ohm at ss_cold). A second crossing appears above about 560 Ohm at the highest loads. An nmos in parallel, driven by cl_hv, carries the switch at high VIN, and a shorter rppd keeps tt and ss_cold inside the window.
- The Cc path's nmos switch (w 2u) had only 1.1 V of gate drive at ss_cold and added several kOhm to the 4 kOhm rppd. With an ideal 4 kOhm in its place the margin at 1 mA, 200 pF and ss_cold was 70 deg, and with the real path 40.6 deg. The switch is now w 20u and the rppd about 1.7 kOhm (67.9 deg with the rppd at 2.2 kOhm and 73.2 deg at 1.1 kOhm, on copies of the loop bench's case decks).
