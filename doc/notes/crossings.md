# Crossings of the specification's ranges

`make crossings` runs the macro's short benches once, outside CI, at corners that the locked ones leave out: slow devices at 85 C, fast devices at -40 C with VIN 1.6 V, slow devices with the best-case passives and fast devices with the worst-case ones, and VDD at both 10% ends against the other extreme. scripts/crossings.tcl writes a copy of the configuration with these corners beside the locked ones (build/crossings/hazwake_ldo.toml) and runs `signoff sim` on it without mismatch samples. The benches are accuracy, limit, psrr, step, dropout, loop, wake (with its rows at 0, 10 and 20 mA, EN beside a clock edge and CLK held), wake_vin_late, short, isolation, powerdown, powerup and ls_powerup, on the extracted pass array.

| Corner | Process | VIN (V) | Temperature (C) | Passives | VDD (V) |
|---|---|---|---|---|---|
| ss_hot | ss | 1.6 | 85 | wcs | 1.08 |
| ff_cold_low_vin | ff | 1.6 | -40 | bcs | 1.32 |
| ss_cold_bcs | ss | 1.6 | -40 | bcs | 1.08 |
| ff_hot_wcs | ff | 3.3 | 85 | wcs | 1.32 |
| ss_cold_vdd_high | ss | 1.6 | -40 | wcs | 1.32 |
| ff_hot_vdd_low | ff | 3.3 | 85 | bcs | 1.08 |

## Results

Every row of the specification and of the project that these benches print was met at every crossing, except the dropout row in the first run (below). The worst value of each row at each crossing:

| Row | ss_hot | ff_cold_low_vin | ss_cold_bcs | ff_hot_wcs | ss_cold_vdd_high | ff_hot_vdd_low |
|---|---|---|---|---|---|---|
| powerdown_current (nA) | 5.1 | 2.7 | 2.3 | 54.1 | 2.3 | 53.3 |
| dropout (mV) | 162.0 | 97.0 | 142.2 | 117.1 | 142.2 | 117.1 |
| phase_margin (deg) | 54.4 | 57.0 | 55.2 | 58.5 | 59.3 | 56.2 |
| wake_up (us) | 38.7 | 35.8 | 38.6 | 40.8 | 35.9 | 42.2 |
| wake_input_current (mA) | 36.5 | 44.2 | 39.3 | 37.1 | 39.1 | 37.1 |
| undershoot (mV) | 11.3 | 7.1 | 7.5 | 10.2 | 6.6 | 11.6 |
| psrr at VIN 1.8 V (dB) | 55.8 | 61.0 | 60.3 | 57.0 | 59.6 | 57.7 |
| ready_after_output (us) | 39.6 | 38.5 | 36.7 | 34.4 | 39.4 | 33.0 |
| normal_limit (mA) | 58.2 | 51.4 | 57.0 | 49.5 | 57.0 | 49.5 |
| limit_stability (deg) | 94.2 | 79.2 | 89.1 | 79.1 | 89.4 | 77.1 |
| wake_heavy_ready (us) | 36.1 | 38.1 | 36.7 | 35.9 | 36.9 | 36.7 |
| wake_edge_current (mA) | 36.5 | 44.2 | 39.3 | 37.1 | 39.1 | 37.1 |
| vin_late_current (mA) | 36.5 | 44.2 | 39.3 | 42.0 | 39.1 | 47.1 |
| vin_late_ready (us) | 32.1 | 34.8 | 34.4 | 30.5 | 39.3 | 28.5 |
| short_current (mA) | 35.0 | 40.2 | 37.8 | 37.3 | 37.8 | 37.3 |
| isolation_ready (% of VDD) | 0.001 | 0.002 | 0.001 | 0.0002 | 0.002 | 0.0002 |
| output_discharged (mV) | 0.20 | 0.011 | 0.015 | 0.081 | 0.089 | 0.015 |
| power_up_off (mV) | 0.0016 | 0.0014 | 0.0015 | 0.0039 | 0.0015 | 0.0035 |

Accuracy without mismatch stays between 1.1968 V (ss_hot, 20 mA) and 1.2086 V (ff_hot_wcs, no load). EAO at no load is 0.194 V at ff_hot_wcs and 0.202 V at ff_hot_vdd_low. The inrush level was not sampled at the crossings.

## Failure met

The dropout bench first ramped VIN only down to 1.3 V. At ff_cold_low_vin VOUT had not fallen 1% by then, so the bench found no dropout point and the run gave no value. Ramped on to 1.22 V, the run at ss_cold_bcs stopped with "timestep too small" at 1.26 V, deep in dropout and after its dropout point at 1.34 V. The ramp now ends at 1.27 V, where all nine corners (the six crossings and the three locked ones) give a dropout point, from 97.0 mV (ff_cold_low_vin) to 162.0 mV (ss_hot), with 0.09 to 0.12 mA in the output capacitor. The stop in deep dropout at ss_cold_bcs is past what the bench measures and was not followed further.
