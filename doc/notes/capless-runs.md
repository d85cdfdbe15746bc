# Capless runs on the first cut of hazwake_comp

The capless benches were run one at a time with `signoff sim signoff/hazwake_ldo.toml BENCH --corner C --at capless=1 --at cout=100p -j 1`, on the schematic with the extracted pass array where it is drawn, with the sequencer still on its 72 and 40 counts. Each sweep value of `--at` goes in a separate option, because `--at capless=1,cout=100p` is a sweep of capless over the values 1 and "cout=100p" and runs four cases.

## Power-down and discharge

EN low, clock held, CAPLESS high, VIN and VDD at the corner's values. The current is the sum of the VIN and VDD shares at the end of the 1 ms run, and each run took 40 to 60 s.

| Corner | Total (nA) | VIN (nA) | VDD (nA) | VOUT (mV) |
|---|---|---|---|---|
| ff_hot | 60.18 | 53.48 | 6.70 | 0.0041 |
| tt | 3.04 | 2.74 | 0.30 | 0.000015 |
| ss_cold | 2.37 | 2.30 | 0.08 | 0.00000004 |

capless_powerdown_current (at most 200 nA, ff_hot) and capless_output_discharged (0 to 12 mV, every corner) are met. With CAPLESS high and 1 uF at ff_hot the same bench gave 60.18 nA and 0.016 mV.

## Quiescent, limit, short and supply rejection

| Bench | Corner | Figure | Row | Limit | Result |
|---|---|---|---|---|---|
| quiescent | tt | 20.21 uA, VOUT 1.2045 V | capless_quiescent | at most 50 uA | met |
| limit | tt | 79.6 deg at the inrush level, 97.9 deg at the normal level; 35.08 and 51.04 mA | capless_limit_stability | at least 45 deg | met |
| limit | ss_cold | 89.4 and 105.8 deg; 35.98 and 56.98 mA | capless_limit_stability | at least 45 deg | met |
| limit | ff_hot | 76.8 and 94.0 deg; 35.70 and 49.46 mA | capless_limit_stability | at least 45 deg | met |
| short | tt | 36.78 mA peak, 36.40 mA at the end | capless_short_current | at most 60 mA | met |
| psrr | tt, VIN 1.8 V, 20 mA | 58.69 dB at 10 kHz, 38.15 dB at 1 MHz | capless_psrr | stretch, 40 dB | met |

The capless mode idles at the 1 uF mode's current, as planned. The limit loop does not pass through VOUT, so its margin is within 0.1 deg of the 1 uF mode's. The supply rejection at 10 kHz is that of the 1 uF mode (58.70 dB), and at 1 MHz it falls from 51.3 to 38.2 dB.

These four benches gave the same figures with CAPLESS low, so a strap that never reached the core would have gone unseen. Each now reads the capless shifter's output (cl_hv) with EN high and fails unless it lies within 10% of VIN from the level of the run's mode (VIN with CAPLESS high, ground with it low). A copy of the psrr bench with the strap source tied low and capless=1 fails with this check.

## Wake-up at 20 mA

`make capless-wake-20ma` runs the capless wake bench at 20 mA (60 Ohm) for 160 us, so that READY falls inside the run with either count of the sequencer. A first run of 40 us ended before READY, because the sequencer still counts 72 clocks, so its READY margin could not be measured. In the 160 us run at tt (event view) VOUT is within 1% for good 7.02 us after EN, READY rises 67.23 us after that (74.25 us after EN), the peak VIN current is 30.57 mA and VOUT settles at 1.1982 V. capless_ready at 20 mA (at least 0 us) is met. The highest VOUT, 1.2101 V, comes at the release (75.53 us), when the wake bleed is switched off. At 20 mA that step stays inside the 1% band, unlike the 51 mV step at 1 mA. The 40 us run gave 6.64 us and a highest VOUT of 1.1974 V.

## Wrong strap

`make wrong-strap` runs the loop at the nine loads and a 1 mA wake-up, with CAPLESS high on 1 uF (10 mOhm, 1 nH) and with CAPLESS low on 100 pF through 1 Ohm. Both are outside the operating conditions, and the results go to build/capless/wrong_strap.txt.

CAPLESS high with 1 uF regulates and is stable at every load, with less margin at light load:

| Load | Phase margin (deg) | Crossover (kHz) |
|---|---|---|
| 0 | 54.5 | 1.70 |
| 10 uA | 47.6 | 3.21 |
| 100 uA | 40.7 | 11.4 |
| 1 mA | 66.0 | 59.4 |
| 2 mA | 72.3 | 107.8 |
| 5 mA | 78.0 | 242.3 |
| 10 mA | 75.5 | 468.8 |
| 14 mA | 68.5 | 642.7 |
| 20 mA | 58.3 | 848.2 |

Its wake-up is that of the 1 uF mode: VOUT within 1% 36.78 us after EN, a peak VIN current of 36.78 mA, the highest VOUT 1.213 V, and READY 39.47 us after VOUT (76.25 us after EN).

CAPLESS low with 100 pF regulates in the operating point at every load (VOUT 1.198 to 1.205 V), but the loop is unstable at every load:

| Load | Phase margin (deg) | Crossover (kHz) |
|---|---|---|
| 0 | -10.3 | 1,080 |
| 10 uA | -35.7 | 1,911 |
| 100 uA | -66.3 | 5,921 |
| 1 mA | -81.6 | 19,497 |
| 2 mA | -84.5 | 26,870 |
| 5 mA | -86.4 | 39,988 |
| 10 mA | -85.7 | 52,618 |
| 14 mA | -84.5 | 59,377 |
| 20 mA | -82.1 | 66,764 |

A 160 us wake-up of this case had not finished after 30 minutes, the time-out of signoff, and gave no figures, so the target runs it for 40 us (about 8 minutes). VOUT rings at about 10.1 MHz between 1.130 and 1.778 V from 20 us to the end of the run and never enters its 1% band for good, so the wake-up time and READY margin read failed. The peak VIN current is 16.59 mA, and VOUT swings by 632.2 mV over the last 10 us. A CAPLESS pin left low with only on-chip decoupling therefore gives an oscillating output. A run that signoff times out is written in the table as timed out and fails the target, because a run that did not finish is not a result.

Every capless wake-up of these targets reports the swing of VOUT over its last 10 us: 0.0 mV for CAPLESS high with 1 uF and for the 20 mA wake-up.

All figures in this note are from the schematic with the extracted pass array, on the first cut of hazwake_comp.
