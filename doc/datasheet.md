# hazwake_ldo datasheet

hazwake_ldo is a 1.2 V, 20 mA PMOS low-dropout regulator hard macro for IHP SG13G2. It powers an analog domain that is switched on for each frame and off between frames. EN starts a wake-up that charges the 1 uF output capacitor at an inrush current limit and brings VOUT within 1 % of its settled value in under 80 us. A SystemVerilog sequencer on a switched 1.2 V supply then releases the limit to its normal level and raises READY once the output has stayed good for 40 clocks. With EN low the macro draws leakage only and VOUT is discharged.

The analog blocks are hand-written SPICE subcircuits of the kit's sg13_hv devices (lv devices on the VDD side), rppd resistors and cap_cmim capacitors. The pass array is drawn from the kit's PCells, checked by DRC and LVS and extracted. The sequencer is synthesised to sg13g2_stdcell and placed and routed by the kit's OpenROAD flow. A real-number model of the regulator covers enable, wake-up, load regulation and dropout.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 3.3 V | regulator input and analog supply |
| VDD | supply | 1.2 V within 10 % | logic supply of the EN input, the switched sequencer supply and READY |
| GND | ground | | common ground and substrate |
| VREF | input | 0.4 V | reference, taken as ideal |
| IBIAS | input | 1 uA sink | bias current into an NMOS diode |
| EN | input | VDD | enable, asynchronous. Low switches the sequencer's supply off, holds release and READY low and discharges VOUT. It must be low while VDD ramps. VIN must be within its range before EN rises |
| CLK | input | VDD | 1 MHz clock |
| VOUT | output | 1.2 V | regulated output, 0 to 20 mA |
| READY | output | VDD | high once the limit is released and VOUT has been good for 40 clocks (8 in the capless mode) |
| CAPLESS | input | VDD | output mode strap, changed only while EN is low. Low for the off-chip 1 uF, high for an on-chip load of 50 to 200 pF with no off-chip capacitor. Without VDD the macro takes the 1 uF mode |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.6 | 1.8 | 3.3 | V |
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Load current | 0 | | 20 | mA |
| Output capacitor (off chip, ESR 10 mOhm), CAPLESS low | | 1 | | uF |
| On-chip load capacitance (about 1 Ohm of grid), CAPLESS high | 50 | 100 | 200 | pF |
| CLK frequency | | 1 | | MHz |
| IBIAS | | 1 | | uA |
| VREF | | 0.4 | | V |

The three sign-off corners move process, VIN, VDD and temperature together: tt (typical, VIN 1.8 V, VDD 1.2 V, 27 C), ss_cold (slow, VIN 1.6 V, VDD 1.08 V, -40 C, worst-case passives) and ff_hot (fast, VIN 3.3 V, VDD 1.32 V, 85 C, best-case passives).

## Wake-up

EN switches on the sequencer's supply and the VIN-domain bias. About 2.3 us later the pass array conducts at the inrush level of the current limit (35 mA at tt, with VOUT at 0.6 V), less a 1 mA bleed that is on only at that level, so VOUT rises at about 33 V/ms. Once VOUT reaches its target the error amplifier takes over from the limit and VOUT settles into its 1 % band. The sequencer releases the limit to its normal level (51 mA at tt) on the 74th clock after EN, once the synchronised pgood is high, which takes one high sample of the output-good comparator (VOUT above 1.08 V) two clocks earlier. pgood can read high briefly while the VIN-domain bias starts, so a VIN that steps up after the count can release the limit with VOUT near 0 V, and that wake-up then charges at the normal level with a peak VIN current above 60 mA. READY rises one clock after release once pgood has been high for 40 clocks in a row, and falls on the same clock edge as the synchronised pgood.

## Capacitor-less mode

With CAPLESS high the output carries only the on-chip decoupling of the load (50 to 200 pF through about 1 Ohm of grid), and hazwake_comp moves the dominant pole to the pass gate. A Miller capacitor Cm of 50 pF runs from GATE through Rm (an rppd resistor and a transmission-gate switch, 357 to 457 Ohm over the corners) to VOUT, and 3 pF through about 1.7 kOhm feed VOUT into the diode node of the error amplifier's mirror. In the capless mode the amplifier's tail is cut from 8 to 4.5 uA, its adaptive share is off, its EAO network keeps 5 of its 8 pF, and the wake bleed is off. A minimum load of about 15 uA (an rppd of about 80 kOhm switched by cl_hv in hazwake_comp) keeps the driver's diode near 120 nA at no load, so GATE can follow the end of a wake-up without load. With CAPLESS low Cm is shorted, the 3 pF are grounded and every block is as in the 1 uF mode. CAPLESS passes into the VIN domain through a level shifter fed with CAPLESS AND EN, so its strap draws nothing while EN is low, and into the sequencer only while its supply is up. The sequencer then releases after 16 clocks and raises READY after 8 clocks of pgood instead of 72 and 40.

At EN the gate is released with node m already at ground, so Cm holds the off state and the wake-up has no charge step. VOUT rises at about the driver current over Cm, the inrush limit does not act, and READY comes about 18.25 us after EN. `make capless-wake-20ma` (commit 77acbec, tt) runs the same wake-up at 20 mA: VOUT is within 1 % after 7.25 us, READY follows 11.0 us later, the peak VIN current is 20.26 mA and the highest VOUT 1.198 V.

| Capless figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Rm with its switch (Ohm) | 427.5 | 457.3 | 356.9 | 300 to 560 |
| wake-up at 1 mA, 100 pF (us) | 5.94 | 7.73 | 4.79 | at most 10 |
| highest VOUT during that wake-up (V) | 1.200 | 1.200 | 1.205 | at most 1.26 |
| READY less VOUT within 1 % (us) | 12.31 | 10.53 | 13.46 | at least 0 |
| EN to READY (us) | 18.25 | 18.25 | 18.25 | at most 25 |
| peak VIN current, wake-up / 0.1 Ohm short (mA) | 1.23 / 37.8 | 1.60 / 43.0 | 1.42 / 37.0 | at most 60 |
| lowest phase margin, nine loads, 50 and 200 pF (deg) | 72.0 | 64.9 | 63.9 | at least 45 |
| limit loop margin, lower of the two levels (deg) | 57.0 | 82.6 | 52.0 | at least 45 |
| undershoot, 1 to 20 mA in 1 us, 100 pF (mV) | 24.7 | 18.9 | 31.8 | at most 65 |
| overshoot, 20 to 1 mA in 1 us, 100 pF (mV) | 113.3 | 102.3 | 127.4 | at most 100, not met |
| lowest READY through that step (% of VDD) | 100 | 100 | 100 | at least 90 |
| largest ratio of successive ringing peaks, 100 uA step | 1.83 | 1.63 | 2.18 | at most 0.5, not met |
| quiescent VIN current, no load (uA) | 32.1 | | | at most 50 |
| power-down current, VIN and VDD (nA) | | | 61.0 | at most 200 |
| VOUT after the discharge (mV) | 1.4e-05 | 4.4e-08 | 0.004 | 0 to 12 |
| PSRR at 10 kHz, 20 mA, VIN 1.8 V (dB) | 59.4 | 60.2 | 58.5 | stretch, at least 40 |

These figures are from the clean-clone CI run of .ci/run at commit 71bb43d (schematic with the extracted pass array, event view of the sequencer in the clocked benches, transistor view in the quiescent and power-down benches). The ringing ratio is worst at the 10 uA load at tt and ss_cold and at no load at ff_hot. The 15 uA minimum load raised the lowest phase margin from 54.3, 63.3 and 50.2 deg (commit 45f004c, before the minimum load) and the quiescent current from 16.7 uA. The 1 uF mode's lowest phase margin at tt is 55.22 deg, as before the capless mode's additions.

![capless wake-up at the three corners](plots/capless_wake_corners.png)

Capless wake-up at tt, ss_cold and ff_hot with a 1 mA load on 100 pF: VOUT, VIN current and READY from EN rising (`make plot-capless_wake` at commit da10f3d, before the second V_CS capacitor, which runs `signoff sim signoff/hazwake_ldo.toml wake --corner C` with capless 1, cout 100p, rload 1.2k, ten 2.25u and clock 1; schematic, extracted pass array, event view of the sequencer). VOUT is within 1 % after 5.76, 7.82 and 4.55 us, peaks at 1.2003, 1.1999 and 1.2035 V, and READY rises 18.25 us after EN. As the driver starts, GATE falls and Cm pulls VOUT briefly to about -0.15 V before the pass conducts. The short VIN current step at 17.25 us is the release, which changes no load in this mode.

![capless loop gain and phase at tt, 200 pF](plots/capless_loop_tt.png)

Capless loop gain and phase at 0, 1 and 20 mA at tt with 200 pF, broken at VOUT (`make plot-capless_loop` at commit da10f3d, which runs `signoff sim signoff/hazwake_ldo.toml loop --corner tt` with capless 1 and cout 200p; schematic, extracted pass array). The crossover moves from 49 kHz at no load to 2.8 MHz at 1 mA and 2.4 MHz at 20 mA, with phase margins of 54.3, 83.7 and 132.4 degrees. At 20 mA the gain comes back to about -3 dB between 4 and 10 MHz, so the gain margin there is small, which the phase margin at the first crossing does not show.

### Large-signal behaviour

The gate drive is class A: the amplifier's driver pulls GATE down, and only the driver's diode load, at the pass current over 200, pulls it up, while Cm ties GATE to VOUT and the pass cannot sink current. In the capless mode, fast events that need GATE to rise at light load therefore leave VOUT high for tens of microseconds. A window around the setpoint with a boost of the diode load and a pull-down of GATE was built and removed, because it kept the light-load loop cycling after small load steps (see the note on the capless window). The rows below are the project's own, from the plan, at 100 pF through 1 Ohm.

| Capless large-signal figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VIN 1.8 to 3.3 V and back in 1 us: largest rise of VOUT at no load / 1 mA / 20 mA (mV) | 1448 / 1383 / 11 | 1457 / 1391 / 9 | 1439 / 1372 / 14 | at most 100, not met |
| load from none to 20 mA in 1 us: undershoot (mV) | 114.9 | 87.9 | 146.6 | at most 100, not met |
| load from 20 mA to none in 1 us: overshoot (mV) | 334.5 | 292.3 | 380.4 | at most 100, not met |
| VOUT 20 us after that release (V) | 1.522 | 1.483 | 1.567 | within 1 % of the no-load level within 10 us, not met |
| EN falls at 1 mA: highest VOUT (V) / peak VIN current (mA) | 1.2010 / 1.39 | 1.2007 / 1.25 | 1.2019 / 3.38 | at most 1.26 V / 60 mA |
| wake-up at no load: highest VOUT, 50 / 200 pF (V) | 1.2142 / 1.2048 | 1.2019 / 1.2019 | 1.2163 / 1.2317 | at most 1.26 |
| wake-up at no load: READY less VOUT within 1 %, lower of 50 / 200 pF (us) | 12.95 | 9.06 | 11.12 | at least 0 |

At EN low, hazwake_comp pulls GATE to VIN from EN_HVB before the discharge switch moves VOUT and ties node m to ground only once both halves of the Rm switch are open, so VOUT never rises above its level at EN (see the note on the capless disable). The discharge of VOUT to 10 mV after EN falls at 1 mA takes 51.3, 56.2, 44.5 ns with 100 pF and 433.7, 463.5, 386.2 us with 1 uF at tt, ss_cold and ff_hot. An EN-low time of at least 60 ns in the capless mode and 470 us in the 1 uF mode therefore gives a discharged output at the next wake-up. The table and these figures come from the clean-clone CI run at commit 71bb43d (schematic with the extracted pass array, sequencer event view).

![capless line step at tt](plots/capless_line_tt.png)

Capless line step at tt: VIN from 1.8 V to 3.3 V in 1 us and back after a hold of 10 us (drawn) at 1 mA and 20 mA, and of 20 us at no load, with 100 pF (`make plot-capless_line` at commit 71bb43d, which runs `signoff sim signoff/hazwake_ldo.toml line --corner tt`; schematic, extracted pass array). At 20 mA the diode load carries 100 uA and GATE follows VIN. At no load and 1 mA VOUT rises with VIN almost volt for volt.

![capless load steps at tt](plots/capless_release_tt.png)

Capless load steps at tt with 100 pF: no load to 20 mA, and 20 mA to no load, each with a 1 us ramp (`make plot-capless_release` at commit 71bb43d, which runs `signoff sim signoff/hazwake_ldo.toml release --corner tt`; schematic, extracted pass array). After the release VOUT stays about 0.3 V high, because only the diode load's current, about 0.1 uA at no load, pulls GATE up.

### Wrong strap

A strap that does not match the output network is outside the operating conditions. `make wrong-strap` runs both cases at tt, outside CI.

The figures below come from `make wrong-strap` at commit 77acbec (tt, schematic with the extracted pass array, event view of the sequencer), which runs the loop bench at the nine loads and the wake bench at 1 mA with each wrong strap. That commit lacks only the second V_CS capacitor of the capless mode, which acts in the limit loop.

| Load | CAPLESS high, 1 uF: margin (deg) | crossover (kHz) | CAPLESS low, 100 pF: margin (deg) | crossover (kHz) |
|---|---|---|---|---|
| 0 | 48.5 | 1.93 | -9.9 | 1065 |
| 10 uA | 40.3 | 3.56 | -35.5 | 1890 |
| 100 uA | 30.8 | 11.8 | -66.5 | 5870 |
| 1 mA | 55.7 | 47.5 | -81.8 | 19350 |
| 2 mA | 66.0 | 77.1 | -84.7 | 26662 |
| 5 mA | 77.1 | 145.6 | -86.4 | 39668 |
| 10 mA | 84.5 | 230.3 | -85.6 | 52196 |
| 14 mA | 87.8 | 288.1 | -84.2 | 58907 |
| 20 mA | 90.2 | 371.9 | -81.7 | 66247 |

CAPLESS high with 1 uF regulates, with less margin at light load (30.8 deg at 100 uA). Its wake-up charges the 1 uF without the bleed, reaching its 1 % band 52.9 us after EN with a peak VIN current of 51.0 mA and a highest VOUT of 1.2227 V. The sequencer's capless counts raise READY 9.7 us before VOUT is within 1 %, so READY cannot be trusted with this strap.

CAPLESS low with only 100 pF oscillates at every load. In a 40 us wake-up VOUT rings between about 1.15 and 1.78 V (625 mV over the last 10 us) and never settles, with a peak VIN current of 16.3 mA. The 160 us run of this case did not finish within signoff's 30-minute time-out, so the target runs 40 us.

## Results

Every row of the specification and every row of the project's own is listed below at each corner where it runs, with its limit. Where a row takes several values at a corner (several loads, EN edges or mismatch samples), the range is given. Rows with samples are judged on mean less and plus 3 sigma of fixed-seed mismatch samples, and the table gives that range.

The sources are:

- schematic, extracted pass array: every analog block as a schematic with estimated wire loads, and the pass array as Magic's extraction of the drawn layout (capacitance only). The sequencer runs as its event view (the gate netlist in Icarus through ngspice's d_cosim, with kit cells at transistor level on every pin) in the clocked benches, and as the kit's transistor netlists in the quiescent, power-down, power-up and isolation benches.
- model against schematic: the model bench, which takes the model's parameters from block runs of the same netlist at the corner and compares the model's wake-up with the transistors'.
- RTL and gate netlist: the sequencer's bench around the model in Icarus and Verilator, and its reset test on the RTL and the routed netlist.
- routed layout: the sequencer placed and routed by the OpenROAD flow and timed at its slow and fast corners with a 5 % derate.
- extraction: the drawn pass array alone.

signoff's own report calls the first group "on the schematic", because all blocks but the pass array are schematics. The table is written by `make datasheet-table RUN="..."` from the reports that the sign-off run leaves in build/signoff.

<!-- table generated by scripts/datasheet_table.tcl; do not edit -->
Values from the clean-clone CI run of .ci/run at commit 71bb43d.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| quiescent_current | quiescent.iq_ua | at most 50 uA | 20.21 |  |  | schematic, extracted pass array |
| powerdown_current | powerdown.ioff_na | at most 200 nA |  |  | 60.37 | schematic, extracted pass array |
| dropout | dropout.dropout_mv | at most 250 mV |  | 142.2 |  | schematic, extracted pass array |
| phase_margin | loop.pm_deg | at least 45 deg | 55.22 to 91.44 | 59.13 to 93.68 | 56.05 to 89.09 | schematic, extracted pass array |
| wake_up | wake.t_wake_us | at most 80 us | 36.78 | 35.89 | 41.39 | schematic, extracted pass array |
| wake_input_current | wake.iin_peak_ma | at most 60 mA | 36.86 | 39.07 | 37.1 | schematic, extracted pass array |
| undershoot | step.undershoot_mv | at most 50 mV | 8.818 | 6.558 | 11.6 | schematic, extracted pass array |
| vout_low | accuracy.vout_min_v | at least 1.152 V | 1.182 to 1.213 | 1.183 to 1.213 | 1.182 to 1.213 | schematic, extracted pass array |
| vout_high | accuracy.vout_max_v | at most 1.248 V | 1.19 to 1.22 | 1.189 to 1.218 | 1.192 to 1.223 | schematic, extracted pass array |
| psrr | psrr.psrr_db | at least 40 dB (stretch) | 58.66 | 59.57 | 57.69 | schematic, extracted pass array |
| ready_after_output | wake.ready_margin_us | at least 0 us | 39.47 | 39.36 | 33.86 | schematic, extracted pass array |
| output_discharged | powerdown.vout_mv | 0 to 12 mV | 0.04611 | 0.09309 | 0.01606 | schematic, extracted pass array |
| inrush_limit | limit.inrush_ma | 25 to 60 mA | 32.81 to 36.32 |  |  | schematic, extracted pass array |
| normal_limit | limit.normal_ma | at least 30 mA | 51.04 | 56.98 | 49.46 | schematic, extracted pass array |
| wake_up_typical | wake.t_wake_us | at most 80 us | 36.78 |  |  | schematic, extracted pass array |
| limit_stability | limit.pm_deg | at least 45 deg | 79.56 to 97.75 | 89.39 to 105.8 | 76.72 to 93.91 | schematic, extracted pass array |
| power_up_off | powerup.vout_mv | 0 to 12 mV | 0.001819 to 0.00182 | 0.001663 to 0.001664 | 0.003707 to 0.00419 | schematic, extracted pass array |
| model_agreement | model.wake_error_pct | 0 to 10 % | 1.19 | 1.243 | 5.578 | model against schematic |
| logic_bench | logic.failures | 0 | 0 |  |  | RTL and gate netlist |
| logic_reset | logic.unknown_outputs | 0 | 0 |  |  | RTL and gate netlist |
| logic_slack | flow.slack_ns | at least 0 ns | 0.1261 |  |  | routed layout |
| logic_routing | flow.violations | 0 | 0 |  |  | routed layout |
| capless_ringing | ringing.ringing_ratio | at most 0.5 | 0.6723 to 1.831 | 0.6073 to 1.628 | 0.9945 to 2.185 | schematic, extracted pass array |
| capless_undershoot | step.undershoot_mv | at most 65 mV | 24.67 | 18.92 | 31.81 | schematic, extracted pass array |
| capless_overshoot | step.overshoot_mv | at most 100 mV | 113.3 | 102.3 | 127.4 | schematic, extracted pass array |
| capless_ready_held | step.ready_min_pct | at least 90 % | 100 | 100 | 100 | schematic, extracted pass array |
| ls_off_without_vdd | ls_powerup.ls_nolv_out_end_mv | at most 12 mV | 2.67e-07 | 1.87e-09 | 6.94e-05 | schematic, extracted pass array |
| inrush_limit_extremes | limit.inrush_ma | 25 to 60 mA |  | 33.38 to 37.41 | 33.58 to 36.85 | schematic, extracted pass array |
| wake_heavy_ready | wake.ready_margin_us | at least 0 us | 36.65 to 38.86 | 36.88 to 38.74 | 36.75 to 39.4 | schematic, extracted pass array |
| wake_edge_current | wake.iin_peak_ma | at most 60 mA | 36.86 | 39.08 | 37.09 to 37.1 | schematic, extracted pass array |
| wake_clock_held_current | wake.iin_peak_ma | at most 60 mA | 36.86 | 39.08 | 37.1 | schematic, extracted pass array |
| vin_late_current | wake_vin_late.iin_peak_ma | at most 60 mA | 52 | 39.09 | 47.05 | schematic, extracted pass array |
| vin_late_ready | wake_vin_late.ready_margin_us | at least 0 us | 32.65 | 39.37 | 28.22 | schematic, extracted pass array |
| restart_current | wake_restart.iin_peak_ma | at most 60 mA | 36.85 | 39.06 | 37.09 | schematic, extracted pass array |
| restart_inrush | wake_restart.restart_lim_hv_pct | at most 10 % | 0.0001191 | 7.83e-05 | 5.99e-05 | schematic, extracted pass array |
| restart_wake_up | wake_restart.t_wake_us | at most 80 us | 19.51 | 18.69 | 24.32 | schematic, extracted pass array |
| restart_ready | wake_restart.ready_margin_us | at least 0 us | 54.74 | 55.56 | 49.93 | schematic, extracted pass array |
| short_current | short.iin_peak_ma | at most 60 mA | 36.78 | 37.79 | 37.26 | schematic, extracted pass array |
| isolation_ready | isolation.ready_peak_pct | at most 10 % | 0.001112 | 0.001171 | 0.0004785 | schematic, extracted pass array |
| isolation_release | isolation.lim_hv_peak_pct | at most 10 % | 2.47e-05 | 1.45e-05 | 2.19e-05 | schematic, extracted pass array |
| psw_isolation_ready | psw_isolation.ready_peak_pct | at most 10 % | 0.0001815 | 0.0001086 | 0.0002451 | schematic, extracted pass array |
| psw_isolation_release | psw_isolation.lim_hv_peak_pct | at most 10 % | 5.42e-08 | 3.29e-09 | 2.22e-06 | schematic, extracted pass array |
| model_wake_up | model.wake_model_us | at most 80 us | 37.21 | 36.33 | 39.08 | model against schematic |
| capless_wake_up | wake.t_wake_us | at most 10 us | 5.941 | 7.725 | 4.791 | schematic, extracted pass array |
| capless_wake_peak | wake.vout_peak_v | at most 1.26 V | 1.2 | 1.2 | 1.205 | schematic, extracted pass array |
| capless_ready | wake.ready_margin_us | at least 0 us | 12.31 | 10.53 | 13.46 | schematic, extracted pass array |
| capless_ready_time | wake.ready_time_us | at most 25 us | 18.25 | 18.25 | 18.25 | schematic, extracted pass array |
| capless_input_current | wake.iin_peak_ma | at most 60 mA | 1.228 | 1.598 | 1.421 | schematic, extracted pass array |
| capless_short_current | short.iin_peak_ma | at most 60 mA | 37.82 | 43.01 | 37.01 | schematic, extracted pass array |
| capless_limit_stability | limit.pm_deg | at least 45 deg | 56.98 to 83.26 | 82.58 to 95.64 | 52 to 77.3 | schematic, extracted pass array |
| capless_quiescent | quiescent.iq_ua | at most 50 uA | 32.14 |  |  | schematic, extracted pass array |
| capless_powerdown_current | powerdown.ioff_na | at most 200 nA |  |  | 60.97 | schematic, extracted pass array |
| capless_output_discharged | powerdown.vout_mv | 0 to 12 mV | 1.41e-05 | 4.45e-08 | 0.003957 | schematic, extracted pass array |
| capless_psrr | psrr.psrr_db | at least 40 dB (stretch) | 59.37 | 60.2 | 58.47 | schematic, extracted pass array |
| capless_wake_peak_no_load | wake.vout_peak_v | at most 1.26 V | 1.205 to 1.214 | 1.202 | 1.216 to 1.232 | schematic, extracted pass array |
| capless_ready_no_load | wake.ready_margin_us | at least 0 us | 12.95 to 13.6 | 9.055 to 9.373 | 11.12 to 14.04 | schematic, extracted pass array |
| capless_off_peak | disable.off_peak_v | at most 1.26 V | 1.201 | 1.201 | 1.202 | schematic, extracted pass array |
| capless_off_current | disable.off_iin_ma | at most 60 mA | 1.388 | 1.251 | 3.379 | schematic, extracted pass array |
| capless_line | line.line_deviation_mv | at most 100 mV | 1448 | 1457 | 1439 | schematic, extracted pass array |
| capless_release | release.release_overshoot_mv | at most 100 mV | 334.5 | 292.3 | 380.4 | schematic, extracted pass array |
| capless_release_settle | release.release_settle_us | at most 10 us | none | none | none | no value, pending |
| capless_load_on | release.load_on_undershoot_mv | at most 100 mV | 114.9 | 87.9 | 146.6 | schematic, extracted pass array |
| capless_phase_margin | loop.pm_deg | at least 45 deg | 72.03 to 132.4 | 64.91 to 137.5 | 63.91 to 133.5 | schematic, extracted pass array |
| comp_rm | comp_rm.comp_rm_ohm | 300 to 560 Ohm | 427.5 | 457.3 | 356.9 | schematic, extracted pass array |
| pass_ron | pass_ron.ron_ohm | at most 11.8 Ohm |  | 8.667 |  | extraction |

<!-- end of generated table -->

## Curves

The curves are drawn by `make plots` from runs of the project's benches, outside CI. Each caption names the run.

![wake-up at the three corners](plots/wake_corners.png)

Wake-up at tt, ss_cold and ff_hot with a 1 mA load: VOUT, VIN current and READY from EN rising (`signoff sim signoff/hazwake_ldo.toml wake --corner C` with rload 1.2k, ten 2.25u and clock 1; schematic, extracted pass array, event view of the sequencer).

![load and line regulation at tt](plots/regulation_tt.png)

Load regulation (0 to 20 mA at VIN 1.8 V) and line regulation (VIN 1.6 to 3.3 V at 1 and 20 mA) at tt, from one DC sweep (benches/plots/regulation.sp through scripts/blockrun.tcl; schematic with the pass array's schematic). VOUT moves by 6.3 mV from 0 to 20 mA and by less than 1 mV over the VIN range.

![loop gain and phase at tt](plots/loop_tt.png)

Main loop gain and phase at 0, 1 and 20 mA at tt (`signoff sim signoff/hazwake_ldo.toml loop --corner tt`; schematic, extracted pass array). The crossover moves from 1.9 kHz at no load to 64 kHz at 1 mA and 937 kHz at 20 mA, with phase margins of 73.5, 79.8 and 68.6 degrees. The lowest margin of the nine loads is 55.3 degrees.

![PSRR at tt](plots/psrr_tt.png)

PSRR at tt, VIN 1.8 V: 20 mA from the psrr bench (`signoff sim signoff/hazwake_ldo.toml psrr --corner tt`; schematic, extracted pass array), and 1 mA and 20 mA from benches/plots/psrr.sp (schematic with the pass array's schematic). It is 58.7 dB at 10 kHz and 20 mA, and 61.3 dB at 1 mA.

![dropout at ss_cold](plots/dropout_ss_cold.png)

Dropout at ss_cold and 20 mA, with VIN ramped down at 0.1 mV/us (`signoff sim signoff/hazwake_ldo.toml dropout --corner ss_cold`; schematic, extracted pass array). VOUT falls 1 % below its regulated value at VIN 1.328 V, a dropout of 142.2 mV.

![pass array](plots/pass_layout.png)

The pass array (`make pass-plot`): 6302 um2, common-centroid with dummies, VIN and VOUT combs on Metal2 to Metal4 and TopMetal buses.

## Real-number model

rtl/hazwake_ldo_model.sv models the regulator without its sequencer, with real ports vin, vref, iload, vout and iin and logic ports en, rel and pgood. It steps every 10 ns:

- EN with VIN above 1.2 V starts the bias, and the pass conducts T_ENABLE later.
- The pass current is limited at I_INRUSH (rel low) or I_LIMIT (rel high), and by dropout to (VIN - VOUT) / R_ON.
- The output draws the load, the divider (R_DIVIDER), and at the inrush level the bleed and the limit's droop as a conductance G_INRUSH. With EN low it is discharged through R_DISCHARGE.
- The loop settles onto the load line VOUT = V_REG - R_OUT I at its crossover, with the gate pole that its phase margin places beyond it. Both are taken at the pass current, between the loop runs at 0, 1 and 20 mA.
- At the handover, the pass stays at the limit until VOUT passes its target and then decays from the limit with the time constant TAU_HANDOVER, because the error amplifier recovers from the limit only slowly.
- pgood follows VOUT against 1.08 V with 15 mV of hysteresis.

The model bench (signoff bench model) takes T_ENABLE, I_INRUSH, G_INRUSH, I_LIMIT and R_DIVIDER from a transient of the macro with VOUT held (benches/model/enable.sp), TAU_HANDOVER from the same run after VOUT is let go, crossover, phase margin and the load line from three loop runs (benches/loop.sp), and R_ON from the drawn array (benches/pass_ron.sp). It then runs the model's wake-up with the sequencer's RTL in Icarus and the transistors' wake-up (benches/wake.sp), both at 1 mA.

The model bench gave these figures in the clean-clone CI run named above (model against schematic with the extracted pass array):

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| T_ENABLE, bias start as an equivalent step | 2.34 | 2.42 | 2.30 | us |
| I_INRUSH, pass current at the inrush level | 35.4 | 37.0 | 36.4 | mA |
| I_LIMIT, normal level at VOUT 0.6 V | 51.0 | 56.9 | 49.4 | mA |
| handover overshoot of the block run | 11.8 | 9.1 | 14.7 | mV |
| TAU_HANDOVER | 0.42 | 0.32 | 0.52 | us |
| R_ON, drawn array at VSG 1.14 V | 7.12 | 8.67 | 6.15 | Ohm |
| R_OUT, 1 to 20 mA | 149 | 125 | 180 | mOhm |
| crossover at 0, 1 and 20 mA | 1.88, 63.7, 937 | 2.45, 95.2, 1119 | 0.82, 46.2, 764 | kHz |
| phase margin at 0, 1 and 20 mA | 73.3, 79.8, 68.5 | 69.7, 88.2, 59.1 | 84.2, 70.6, 78.4 | deg |
| model's wake-up | 37.21 | 36.33 | 39.08 | us |
| transistors' wake-up | 36.78 | 35.89 | 41.39 | us |
| difference | 1.19 | 1.24 | 5.58 | % |

The transistors' wake-up at ff_hot read 42.21 us and the difference 7.25 % while the wake-up runs stopped 25 us after READY. Since they stop 12 us after READY, the settled VOUT that the 1 % band is taken around is read earlier on an output that still creeps up, which moved the wake-up at ff_hot by 0.8 us. Neither the circuit nor the model changed.

The planted circuit fault ilim_mirror_length (the sense mirror left at its old length, so it copies four times the sense current) brings the limit bench's inrush level at tt from 35.1 mA to 12.1 mA and its normal level to 14.2 mA. With that inrush level and the model's other default figures, the model's wake-up is 115.9 us instead of 37.2 us, past the 80 us row (tests/model.test, model alone). The model bench itself stops on the faulted circuit at its 20 mA loop run, because the faulted normal level cannot carry 20 mA, so the fault is shown on the model through its inrush figure and not through a whole bench run.

The model's pgood threshold, hysteresis, the VIN at which the bias starts, the discharge resistance and the quiescent current are design values, not block runs. The model's wake-up is within 10 % of the transistors' at every corner, but at ff_hot the margin is small. There the transistors' output overshoots its 1 % band after the ramp and comes back more slowly than the model's, because the pass keeps about 1 mA while the output falls.

## Sequencer

hazwake_seq counts 72 clocks from EN, holds the current limit at the inrush level until the count is done and the synchronised pgood is high, and then releases it. READY rises once pgood has been high for 40 clocks in a row after the release, and falls with the synchronised pgood. EN low resets every register at once.

In the capless mode the counts are 16 and 8 clocks. The sequencer's capless input is the CAPLESS strap, passed by hazwake_psw only while en_seq is high. It is sampled on every clock edge until the one that lets the reset synchroniser go, and then held until EN falls, so a strap that moves during a wake-up changes nothing.

| Register | Width | Function |
|---|---|---|
| reset_sync | 2 | reset synchroniser, cleared by EN low |
| pgood_sync | 2 | pgood synchroniser |
| capless_mode | 1 | capless strap, held from the end of reset |
| count | 7 | release count, saturating at 72 |
| rel | 1 | release of the limit, held until reset |
| qualify | 6 | clocks of pgood in a row, saturating at 40, starting from 32 in the capless mode |
| ready | 1 | READY |

The bench around the model (tb/logic/hazwake_logic_tb.sv, signoff bench logic) runs thirteen frames in Icarus and in Verilator with the model at its typical figures, 12 counted checks a frame. The five capless frames run the model's capless mode with 100 pF on the output, and its crossovers are still the 1 uF mode's, because no capless loop figures are measured yet. It checks that READY never rises with VOUT out of its 1 % band, that the release waits for two clocks of pgood, that release and READY fall within a clock of EN, that READY falls within three clocks of pgood, that the VIN current stays under 60 mA, and that READY comes within 80 us of EN at 1 mA with VIN present, or within 25 us in the capless mode. The times below are from `make logic-bench` (model, typical figures), from the last EN rising edge. Icarus and Verilator gave the same figures.

| Frame | Release (us) | READY (us) | VIN peak (mA) |
|---|---|---|---|
| normal, 1 mA | 73.25 | 75.25 | 35.4 |
| EN low for 600 ns across a clock edge during the ramp | 73.65 | 74.65 | 35.4 |
| EN low for 5 us during the ramp | 73.25 | 74.25 | 35.4 |
| VIN 100 us after EN | 143.25 | 182.25 | 51.0 |
| 20 mA during the wake-up | 73.25 | 88.25 | 35.4 |
| pgood dropping (80 mA for 20 us) | 73.25 | 75.25, again at 191.25 | 51.0 |
| EN 10 ns before a clock edge | 73.01 | 75.01 | 35.4 |
| EN 10 ns after a clock edge | 73.99 | 74.99 | 35.4 |
| capless, 1 mA | 17.25 | 18.25 | 2.5 |
| capless, EN low for 5 us during the ramp | 17.25 | 18.25 | 2.5 |
| capless, VIN 100 us after EN | 117.25 | 124.25 | 2.5 |
| capless, 20 mA during the wake-up | 17.25 | 18.25 | 21.5 |
| capless, pgood dropping (80 mA for 20 us) | 17.25 | 18.25, again at 159.25 | 51.0 |

With 20 mA during the wake-up, the output charges at about 14 mA and READY comes 88 us after EN. The specification's wake-up row is at 1 mA, and the bench applies its 80 us only there. The reset test (tb/logic/hazwake_reset_tb.sv) samples release and READY every 10 ns from power-up on the RTL and on the routed netlist with the kit's cell models, through a wake-up and a restart with the strap high, and counts unknown values.

The OpenROAD flow (flow/run_flow.tcl, signoff bench flow) places the netlist that scripts/synth_seq.tcl synthesises at 25 % utilisation and routes it on sg13g2_stdcell, with the slow and fast Liberty corners and a 5 % derate. Its repair steps add buffers and resize cells, so both views of the sequencer are written from the routed netlist, less fill and tap cells, and the flow bench fails unless its routed netlist equals the one that the views were written from. EN, pgood and the capless strap are asynchronous and release and READY are read as levels, so the ports carry a 20 ns bound and no hold check. The flow's own `make lvs` fails as installed and is not run, and no KLayout DRC or LVS is run on the flow's GDS. The worst slack is the hold slack at the fast corner, from pgood_sync[0] to the ready register (0.126 ns in `signoff sim ... flow` on the routed netlist with the capless input).

## Open items

Every row of the specification is met in the CI run above, and every row of the project's own but capless_ringing, capless_overshoot, capless_line, capless_release, capless_release_settle and capless_load_on. These items stay open or short of the plan:

- The wake-up with the sequencer's kit cells at transistor level (`make wake-transistor`, tt), an entry of the pending list, stops with "timestep too small" before the release, in four recorded attempts (15.50 us with the sign-off options, 7.50 us with the deck's nodes numbered in another order, 2.26 us with maxord 2 and reltol 1e-3). The node that ngspice names only follows the node numbering, every rail and the sequencer's nets fail in the same iteration, and the same deck with the event view runs through, so the stop lies in the kit's standard cells at transistor level rather than in one node of the macro (doc/notes/seq-timestep.md). The event view's wake-up is therefore not compared with the transistor view's.
- vin_late_current and vin_late_ready run with VIN rising over 10 us. With VIN stepping up in 1 us, vin_late_current fails at some clock phases, because pgood's start-up pulse releases the limit with VOUT near 0 V.
- The pass array reads 8.67 Ohm at VSG 1.14 V at ss_cold, above the 7 Ohm of the plan's dropout budget. The dropout still meets its row (142.2 mV against 250 mV), because the driver pulls GATE to about 26 mV at the dropout point.
- At ff_hot with no load EAO sits at about 0.2 V, under the 0.3 V that the plan aimed at. The phase margin there is 84 degrees.
- The model's wake-up is within 5.58 % of the transistors' at ff_hot, against the 10 % allowed, and within 1.3 % at the other corners. The figure was 7.25 % before the wake-up runs were shortened, a move of the measurement, not of the model (see Real-number model).
- The flow's GDS of the sequencer gets no KLayout DRC or LVS, and the flow's own `make lvs` is not run because it fails as installed.
- In the capless mode a 100 uA load step at light load rings (capless_ringing) and the step from 20 mA back to 1 mA overshoots by more than 100 mV (capless_overshoot), both after three recorded attempts (doc/notes/capless-ringing.md). Both are in the pending list with their best figures.
- In the capless mode VOUT recovers from an overshoot at light load only as fast as the driver's diode recharges Cm. A VIN step at no load or 1 mA, and a release of the load to none, leave VOUT hundreds of millivolts high for tens of microseconds, and a load step from none to 20 mA undershoots by more than 100 mV at tt and ff_hot (capless_line, capless_release, capless_release_settle, capless_load_on, all in the pending list). The setpoint window that the plan gave these cases was built and removed after twelve recorded attempts, and the plan's next step, a buffer between the driver and the pass gate with Cm moved to EAO, was not attempted (doc/notes/capless-window.md). The window's own rows, capless_window_rest and capless_window_firings, are in the pending list as not built.
- The model's capless frames take C_OUT at 100 pF and the sequencer's capless counts, but keep the 1 uF mode's loop crossovers, not the capless loop's.
