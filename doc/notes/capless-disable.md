# Capless disable: the pass turned on at EN low

The disable bench (benches/disable.sp, bench disable) starts enabled from the operating point in regulation, with the clock held, the normal limit level and 1 mA (1.2 kOhm), and lets EN fall 1 us into the run. The first case has CAPLESS high and 100 pF through 1 Ohm and runs for 4 us after EN. The second is the 1 uF mode and runs for 1 ms. scripts/post_disable.tcl prints the highest VOUT and the peak VIN current after EN falls in the capless case (rows capless_off_peak and capless_off_current), and for each case the time from EN to the last fall of VOUT through 10 mV.

## Cause

On the first cut of the disable order (`signoff sim signoff/hazwake_ldo.toml disable --corner tt,ss_cold,ff_hot`, schematic with the extracted pass array) the pass turned on hard within 30 ns of EN:

| Corner | Highest VOUT (V) | Peak VIN current (mA) |
|---|---|---|
| tt | 1.5725 | 22.83 |
| ss_cold | 1.4941 | 26.64 |
| ff_hot | 2.9419 | 72.39 |

Each level shifter raises OUTB 8 to 15 ns before OUT falls, because q is pulled down directly while qb rises through the weak cross-coupled pmos. So EN_HVB and CL_HVB arrive first, and EN_HV (the driver's pull-up) and CL_HV (the nmos half of the Rm switch) last. In that gap the discharge switch pulls VOUT down while the nmos half still ties m to VOUT, Cm carries the fall onto GATE, and the amplifier, still biased, raises EAO as FB falls, so the driver pulls GATE down as well. At ff_hot the tie of m to ground (xoff, gate at EN_HVB, about 0.5 mA at VIN 3.3 V) adds to this: m fell from 0.85 V to 0.27 V within 5 ns and took GATE down to 1.92 V. Once EN_HV falls, the driver's pull-up (w 4u) needs about 1 us to bring GATE back against Cm.

The tie of m to GATE (xtie) does not take part. Copies of the bench's capless case deck, one change at a time (schematic, extracted pass array):

| Change | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| none (steps under 1 ns) | 1.557 | | 2.833 |
| xtie held open | 1.573 | | |
| xoff held open | 1.603 | | 1.236 |
| discharge switch held open | 1.774 | | |
| driver's pull-up w 80u | 1.235 | | |
| driver's pull-up w 40u, xoff l 2u | 1.201 | 1.220 | 1.202 |
| driver's pull-up w 40u, xoff after CL_HVB | | 1.337 | |
| pull-up w 40u from EN_HVB, driver's pull-up w 4u | | 1.2007 | |
| pull-up w 10u from EN_HVB | | 1.2007 | |
| V_CS pulled to ground from EN_HVB | | 1.2007 | |

A stronger pull-up on EN_HV holds GATE once it acts, but at ss_cold EN_HV falls 15 ns after EN_HVB, and by then the loop has already pulled GATE to 0.36 V, so the result depends on the race. Only a pull-up from EN_HVB keeps GATE up from the start. With w 40u GATE never falls below its regulated level (peak VIN current 1.24 mA at ss_cold), while w 10u and the V_CS pull-down let GATE fall to 0.61 and 0.58 V (8.7 and 9.9 mA).

## Fix

hazwake_comp now orders the disable itself. An inverter from EN_HVB drives a pmos of w 40u from VIN to GATE, so GATE is pulled up as soon as EN_HVB rises, before the discharge switch has moved VOUT, and stays held while m falls. The tie of m to ground goes through a second nmos whose gate is an inverter of CL_HV, so m is tied only once both halves of the Rm switch are open. The driver's pull-up on EN_HV is left at w 4u, because its edge comes last and its size does not change the result.

`signoff sim signoff/hazwake_ldo.toml disable --corner tt,ss_cold,ff_hot` (schematic, extracted pass array):

| Corner | Highest VOUT (V) | Peak VIN current (mA) | Discharge to 10 mV, 100 pF (ns) | Discharge to 10 mV, 1 uF (us) |
|---|---|---|---|---|
| tt | 1.2010 | 1.37 | 51.3 | 433.7 |
| ss_cold | 1.2007 | 1.24 | 56.2 | 463.5 |
| ff_hot | 1.2019 | 3.36 | 44.5 | 386.2 |

The highest VOUT is its level at EN, so capless_off_peak and capless_off_current are met at every corner. The discharge times are taken with the 1 mA load, which the discharge resistor of about 86 Ohm outweighs by a factor of 14. In the 1 uF mode the figures are those of the first cut.

While disabled, m falls at about 60 uA at ss_cold (1.3 V/us), and GATE stays within 25 mV of VIN meanwhile. A copy of the capless case deck with EN low for only 1 us at ss_cold finds m still at 0.62 V when EN rises again, and the restart lifts VOUT by 44 mV with 7.95 mA from VIN before the wake-up proceeds normally.

The powerdown bench gives 60.37 nA at ff_hot in the 1 uF mode and 60.97 nA with CAPLESS high, and VOUT at most 0.093 mV at every corner. The powerup bench gives VOUT at most 0.0038 mV at every corner in both supply orders. Both were run with the tie of m at l 1u, a size tried on the way. The powerdown bench at ff_hot on the present sizes gives the same figures.

The 2 pF that hazwake_comp adds to V_CS in the capless mode keeps its charge when CL_HV opens its switch, and its bottom plate is pushed to -0.5 to -0.76 V as V_CS is reset. At the next EN it returns V_CS 20 to 70 mV above ground, below the threshold of the driver's source device.

## Other rows on the present sizes

The added devices are off while EN is high. The wake bench in its default case (1 uF, 1 mA) gives wake-up times of 36.76, 35.87 and 42.34 us at tt, ss_cold and ff_hot, READY 39.49, 39.38 and 32.91 us after VOUT, and peak VIN currents of 36.88, 39.08 and 37.11 mA. With CAPLESS high, 1 mA and 100 pF it gives 5.94, 7.72 and 4.79 us, READY 12.31, 10.53 and 13.46 us after VOUT, a highest VOUT of 1.2004, 1.1999 and 1.2046 V and 1.22, 1.59 and 1.40 mA. The loop bench gives a lowest margin of 55.22 deg at tt in the 1 uF mode, and 54.34 and 50.22 deg at tt and ff_hot with CAPLESS high and 200 pF. All are schematic runs with the extracted pass array.
