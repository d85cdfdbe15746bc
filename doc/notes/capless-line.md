# Capless line step

The line bench (benches/line.sp, bench line) starts from the operating point in regulation with CAPLESS high, 100 pF through 1 Ohm, the clock held and the normal limit level. VIN rises from 1.8 V to 3.3 V in 1 us, 1 us into the run, and falls back in 1 us after a hold of 20 us at no load and 10 us at 1 and 20 mA. scripts/post_line.tcl prints, for each load, the largest rise and fall of VOUT against its level before the first edge, and the larger of all of them for capless_line (at most 100 mV).

`signoff sim signoff/hazwake_ldo.toml line --corner tt,ss_cold,ff_hot` (schematic with the extracted pass array), rise and fall in mV:

| Corner | No load | 1 mA | 20 mA |
|---|---|---|---|
| tt | +1452.8, 0.0 | +1386.2, -16.9 | +10.8, -10.9 |
| ss_cold | +1461.4, 0.0 | +1394.4, -16.5 | +8.7, -10.4 |
| ff_hot | +1444.1, 0.0 | +1376.1, -15.8 | +13.7, -11.6 |

capless_line fails at every corner. Cm holds GATE to VOUT, so GATE must carry 50 pF times 1.5 V/us, 75 uA, to follow VIN, and only the driver's diode load pulls it up, with the pass current over 200 (about 5 uA at 1 mA and under 0.1 uA at no load). VOUT therefore rises with VIN almost volt for volt, and at no load it is still up when VIN falls back, so it never falls below its level. At 20 mA the diode carries 100 uA and VOUT stays within 14 mV. The boost of the diode load above a setpoint window, which the plan gave this row, was built and removed (see the note on the capless window), so the row stays pending.
