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
| EN | input | VDD | enable, asynchronous. Low switches the sequencer's supply off, holds release and READY low and discharges VOUT. It must be low while VDD ramps |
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

EN switches on the sequencer's supply and the VIN-domain bias. About 2.3 us later the pass array conducts at the inrush level of the current limit (35 mA at tt, with VOUT at 0.6 V), less a 1 mA bleed that is on only at that level, so VOUT rises at about 33 V/ms. Once VOUT reaches its target the error amplifier takes over from the limit and VOUT settles into its 1 % band. The sequencer releases the limit to its normal level (51 mA at tt) on the 74th clock after EN, and only once the output-good comparator (VOUT above 1.08 V) has been high for two clocks, so a wake-up with a late VIN stays at the inrush level. READY rises one clock after release once pgood has been high for 40 clocks in a row, and falls on the same clock edge as the synchronised pgood.

## Capacitor-less mode

With CAPLESS high the output carries only the on-chip decoupling of the load (50 to 200 pF through about 1 Ohm of grid), and hazwake_comp moves the dominant pole to the pass gate. A Miller capacitor Cm of 50 pF runs from GATE through Rm (an rppd resistor and a transmission-gate switch, 357 to 457 Ohm over the corners) to VOUT, and 3 pF through about 1.7 kOhm feed VOUT into the diode node of the error amplifier's mirror. In the capless mode the amplifier's tail is cut from 8 to 4.5 uA, its adaptive share is off, its EAO network keeps 5 of its 8 pF, and the wake bleed is off. With CAPLESS low Cm is shorted, the 3 pF are grounded and every block is as in the 1 uF mode. CAPLESS passes into the VIN domain through a level shifter fed with CAPLESS AND EN, so its strap draws nothing while EN is low, and into the sequencer only while its supply is up. The sequencer then releases after 16 clocks and raises READY after 8 clocks of pgood instead of 72 and 40.

At EN the gate is released with node m already at ground, so Cm holds the off state and the wake-up has no charge step. VOUT rises at about the driver current over Cm, the inrush limit does not act, and READY comes about 18.25 us after EN. `make capless-wake-20ma` (commit 77acbec, tt) runs the same wake-up at 20 mA: VOUT is within 1 % after 7.25 us, READY follows 11.0 us later, the peak VIN current is 20.26 mA and the highest VOUT 1.198 V.

| Capless figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Rm with its switch (Ohm) | 427.5 | 457.3 | 356.9 | 300 to 560 |
| wake-up at 1 mA, 100 pF (us) | 5.94 | 7.72 | 4.79 | at most 10 |
| highest VOUT during that wake-up (V) | 1.200 | 1.200 | 1.205 | at most 1.26 |
| READY less VOUT within 1 % (us) | 12.31 | 10.53 | 13.46 | at least 0 |
| EN to READY (us) | 18.25 | 18.25 | 18.25 | at most 25 |
| peak VIN current, wake-up / 0.1 Ohm short (mA) | 1.22 / 37.8 | 1.59 / 43.0 | 1.40 / 37.0 | at most 60 |
| lowest phase margin, nine loads, 50 and 200 pF (deg) | 54.3 | 63.3 | 50.2 | at least 45 |
| limit loop margin, lower of the two levels (deg) | 57.0 | 82.6 | 52.0 | at least 45 |
| undershoot, 1 to 20 mA in 1 us, 100 pF (mV) | 25.0 | 19.2 | 32.1 | at most 65 |
| overshoot, 20 to 1 mA in 1 us, 100 pF (mV) | 114.2 | 103.2 | 128.5 | at most 100, not met |
| lowest READY through that step (% of VDD) | 100 | 100 | 100 | at least 90 |
| largest ratio of successive ringing peaks, 100 uA step | 1.82 | 1.59 | 2.22 | at most 0.5, not met |
| quiescent VIN current, no load (uA) | 16.7 | | | at most 50 |
| power-down current, VIN and VDD (nA) | | | 60.9 | at most 200 |
| VOUT after the discharge (mV) | 1.4e-5 | 4.5e-8 | 0.0040 | 0 to 12 |
| PSRR at 10 kHz, 20 mA, VIN 1.8 V (dB) | 59.4 | 60.2 | 58.5 | stretch, at least 40 |

These figures are from the clean-clone CI run of .ci/run at commit 45f004c (schematic with the extracted pass array, event view of the sequencer in the clocked benches, transistor view in the quiescent and power-down benches). The ringing ratio is worst at the 10 uA load at every corner. With the compensation switched out, the 1 uF mode's lowest phase margin at tt moved by under 0.1 deg (55.216 deg in the loop bench before hazwake_comp was added, 55.22 deg in this run), within the 1 deg that the plan expected.

![capless wake-up at the three corners](plots/capless_wake_corners.png)

Capless wake-up at tt, ss_cold and ff_hot with a 1 mA load on 100 pF: VOUT, VIN current and READY from EN rising (`make plot-capless_wake` at commit da10f3d, before the second V_CS capacitor, which runs `signoff sim signoff/hazwake_ldo.toml wake --corner C` with capless 1, cout 100p, rload 1.2k, ten 2.25u and clock 1; schematic, extracted pass array, event view of the sequencer). VOUT is within 1 % after 5.76, 7.82 and 4.55 us, peaks at 1.2003, 1.1999 and 1.2035 V, and READY rises 18.25 us after EN. As the driver starts, GATE falls and Cm pulls VOUT briefly to about -0.15 V before the pass conducts. The short VIN current step at 17.25 us is the release, which changes no load in this mode.

![capless loop gain and phase at tt, 200 pF](plots/capless_loop_tt.png)

Capless loop gain and phase at 0, 1 and 20 mA at tt with 200 pF, broken at VOUT (`make plot-capless_loop` at commit da10f3d, which runs `signoff sim signoff/hazwake_ldo.toml loop --corner tt` with capless 1 and cout 200p; schematic, extracted pass array). The crossover moves from 49 kHz at no load to 2.8 MHz at 1 mA and 2.4 MHz at 20 mA, with phase margins of 54.3, 83.7 and 132.4 degrees. At 20 mA the gain comes back to about -3 dB between 4 and 10 MHz, so the gain margin there is small, which the phase margin at the first crossing does not show.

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
Values from the clean-clone CI run of .ci/run at commit 45f004c on 25 December 2026.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| quiescent_current | quiescent.iq_ua | at most 50 uA | 20.21 |  |  | schematic, extracted pass array |
| powerdown_current | powerdown.ioff_na | at most 200 nA |  |  | 60.25 | schematic, extracted pass array |
| dropout | dropout.dropout_mv | at most 250 mV |  | 142.2 |  | schematic, extracted pass array |
| phase_margin | loop.pm_deg | at least 45 deg | 55.22 to 91.44 | 59.14 to 93.69 | 56.06 to 89.1 | schematic, extracted pass array |
| wake_up | wake.t_wake_us | at most 80 us | 36.76 | 35.87 | 42.34 | schematic, extracted pass array |
| wake_input_current | wake.iin_peak_ma | at most 60 mA | 36.87 | 39.08 | 37.11 | schematic, extracted pass array |
| undershoot | step.undershoot_mv | at most 50 mV | 8.818 | 6.557 | 11.6 | schematic, extracted pass array |
| vout_low | accuracy.vout_min_v | at least 1.152 V | 1.182 to 1.213 | 1.183 to 1.213 | 1.182 to 1.213 | schematic, extracted pass array |
| vout_high | accuracy.vout_max_v | at most 1.248 V | 1.19 to 1.22 | 1.189 to 1.218 | 1.192 to 1.223 | schematic, extracted pass array |
| psrr | psrr.psrr_db | at least 40 dB (stretch) | 58.66 | 59.57 | 57.69 | schematic, extracted pass array |
| ready_after_output | wake.ready_margin_us | at least 0 us | 39.49 | 39.38 | 32.91 | schematic, extracted pass array |
| output_discharged | powerdown.vout_mv | 0 to 12 mV | 0.04611 | 0.09309 | 0.01606 | schematic, extracted pass array |
| inrush_limit | limit.inrush_ma | 25 to 60 mA | 32.81 to 36.32 |  |  | schematic, extracted pass array |
| normal_limit | limit.normal_ma | at least 30 mA | 51.04 | 56.98 | 49.46 | schematic, extracted pass array |
| wake_up_typical | wake.t_wake_us | at most 80 us | 36.76 |  |  | schematic, extracted pass array |
| limit_stability | limit.pm_deg | at least 45 deg | 79.59 to 97.78 | 89.39 to 105.8 | 76.75 to 93.94 | schematic, extracted pass array |
| power_up_off | powerup.vout_mv | 0 to 12 mV | 0.002023 to 0.002031 | 0.05948 to 0.06418 | 0.005854 to 0.005888 | schematic, extracted pass array |
| model_agreement | model.wake_error_pct | 0 to 10 % | 1.245 | 1.292 | 7.615 | model against schematic |
| logic_bench | logic.failures | 0 | 0 |  |  | RTL and gate netlist |
| logic_reset | logic.unknown_outputs | 0 | 0 |  |  | RTL and gate netlist |
| logic_slack | flow.slack_ns | at least 0 ns | 0.1261 |  |  | routed layout |
| logic_routing | flow.violations | 0 | 0 |  |  | routed layout |
| capless_ringing | ringing.ringing_ratio | at most 0.5 | 0.6209 to 1.823 | 0.6092 to 1.592 | 0.9738 to 2.219 | schematic, extracted pass array |
| capless_undershoot | step.undershoot_mv | at most 65 mV | 24.96 | 19.24 | 32.13 | schematic, extracted pass array |
| capless_overshoot | step.overshoot_mv | at most 100 mV | 114.2 | 103.2 | 128.5 | schematic, extracted pass array |
| capless_ready_held | step.ready_min_pct | at least 90 % | 100 | 100 | 100 | schematic, extracted pass array |
| ls_off_without_vdd | ls_powerup.ls_nolv_out_end_mv | at most 12 mV | 2.67e-07 | 1.87e-09 | 6.94e-05 | schematic, extracted pass array |
| inrush_limit_extremes | limit.inrush_ma | 25 to 60 mA |  | 33.38 to 37.42 | 33.58 to 36.85 | schematic, extracted pass array |
| wake_heavy_ready | wake.ready_margin_us | at least 0 us | 36.66 to 38.85 | 36.89 to 38.74 | 36.75 to 39.38 | schematic, extracted pass array |
| wake_edge_current | wake.iin_peak_ma | at most 60 mA | 36.87 | 39.08 | 37.11 | schematic, extracted pass array |
| wake_clock_held_current | wake.iin_peak_ma | at most 60 mA | 36.88 | 39.07 | 37.11 | schematic, extracted pass array |
| vin_late_current | wake_vin_late.iin_peak_ma | at most 60 mA | 51.84 | 39.1 | 46.79 | schematic, extracted pass array |
| vin_late_ready | wake_vin_late.ready_margin_us | at least 0 us | 32.72 | 39.37 | 28.46 | schematic, extracted pass array |
| restart_current | wake_restart.iin_peak_ma | at most 60 mA | 36.85 | 39.06 | 37.09 | schematic, extracted pass array |
| restart_inrush | wake_restart.restart_lim_hv_pct | at most 10 % | 0.0001192 | 7.92e-05 | 6.00e-05 | schematic, extracted pass array |
| restart_wake_up | wake_restart.t_wake_us | at most 80 us | 19.5 | 18.68 | 24.91 | schematic, extracted pass array |
| restart_ready | wake_restart.ready_margin_us | at least 0 us | 54.75 | 55.57 | 49.34 | schematic, extracted pass array |
| short_current | short.iin_peak_ma | at most 60 mA | 36.78 | 37.79 | 37.26 | schematic, extracted pass array |
| isolation_ready | isolation.ready_peak_pct | at most 10 % | 0.001106 | 0.00117 | 0.0004788 | schematic, extracted pass array |
| isolation_release | isolation.lim_hv_peak_pct | at most 10 % | 2.47e-05 | 1.46e-05 | 2.20e-05 | schematic, extracted pass array |
| model_wake_up | model.wake_model_us | at most 80 us | 37.21 | 36.34 | 39.11 | model against schematic |
| capless_wake_up | wake.t_wake_us | at most 10 us | 5.939 | 7.722 | 4.789 | schematic, extracted pass array |
| capless_wake_peak | wake.vout_peak_v | at most 1.26 V | 1.2 | 1.2 | 1.205 | schematic, extracted pass array |
| capless_ready | wake.ready_margin_us | at least 0 us | 12.31 | 10.53 | 13.46 | schematic, extracted pass array |
| capless_ready_time | wake.ready_time_us | at most 25 us | 18.25 | 18.25 | 18.25 | schematic, extracted pass array |
| capless_input_current | wake.iin_peak_ma | at most 60 mA | 1.224 | 1.594 | 1.404 | schematic, extracted pass array |
| capless_short_current | short.iin_peak_ma | at most 60 mA | 37.83 | 43.01 | 37.01 | schematic, extracted pass array |
| capless_limit_stability | limit.pm_deg | at least 45 deg | 56.98 to 83.26 | 82.58 to 95.65 | 52.01 to 77.3 | schematic, extracted pass array |
| capless_quiescent | quiescent.iq_ua | at most 50 uA | 16.73 |  |  | schematic, extracted pass array |
| capless_powerdown_current | powerdown.ioff_na | at most 200 nA |  |  | 60.85 | schematic, extracted pass array |
| capless_output_discharged | powerdown.vout_mv | 0 to 12 mV | 1.41e-05 | 4.45e-08 | 0.003957 | schematic, extracted pass array |
| capless_psrr | psrr.psrr_db | at least 40 dB (stretch) | 59.38 | 60.2 | 58.47 | schematic, extracted pass array |
| capless_phase_margin | loop.pm_deg | at least 45 deg | 54.35 to 132.4 | 63.29 to 137.5 | 50.25 to 133.5 | schematic, extracted pass array |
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
| T_ENABLE, bias start as an equivalent step | 2.34 | 2.40 | 2.29 | us |
| I_INRUSH, pass current at the inrush level | 35.4 | 37.1 | 36.4 | mA |
| I_LIMIT, normal level at VOUT 0.6 V | 51.0 | 56.9 | 49.4 | mA |
| handover overshoot of the block run | 11.7 | 9.1 | 14.6 | mV |
| TAU_HANDOVER | 0.42 | 0.32 | 0.52 | us |
| R_ON, drawn array at VSG 1.14 V | 7.12 | 8.67 | 6.15 | Ohm |
| R_OUT, 1 to 20 mA | 149 | 125 | 180 | mOhm |
| crossover at 0, 1 and 20 mA | 1.89, 63.7, 937 | 2.45, 95.2, 1118 | 0.82, 46.3, 764 | kHz |
| phase margin at 0, 1 and 20 mA | 73.5, 79.8, 68.6 | 69.9, 88.2, 59.3 | 84.4, 70.5, 78.5 | deg |
| model's wake-up | 37.24 | 36.33 | 39.15 | us |
| transistors' wake-up | 36.79 | 35.87 | 42.21 | us |
| difference | 1.25 | 1.27 | 7.25 | % |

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

Every row of the specification is met in the CI run above, and every row of the project's own but capless_ringing and capless_overshoot. These items stay open or short of the plan:

- The wake-up with the sequencer's kit cells at transistor level (`make wake-transistor`, tt), an entry of the pending list, stops with "timestep too small" before the release, in four recorded attempts (15.50 us with the sign-off options, 7.50 us with the deck's nodes numbered in another order, 2.26 us with maxord 2 and reltol 1e-3). The node that ngspice names only follows the node numbering, every rail and the sequencer's nets fail in the same iteration, and the same deck with the event view runs through, so the stop lies in the kit's standard cells at transistor level rather than in one node of the macro (doc/notes/seq-timestep.md). The event view's wake-up is therefore not compared with the transistor view's.
- The pass array reads 8.67 Ohm at VSG 1.14 V at ss_cold, above the 7 Ohm of the plan's dropout budget. The dropout still meets its row (142.2 mV against 250 mV), because the driver pulls GATE to about 26 mV at the dropout point.
- At ff_hot with no load EAO sits at about 0.2 V, under the 0.3 V that the plan aimed at. The phase margin there is 84 degrees.
- The model's wake-up is within 7.25 % of the transistors' at ff_hot, against the 10 % allowed, and within 1.3 % at the other corners.
- The flow's GDS of the sequencer gets no KLayout DRC or LVS, and the flow's own `make lvs` is not run because it fails as installed.
- In the capless mode a 100 uA load step at light load rings (capless_ringing) and the step from 20 mA back to 1 mA overshoots by more than 100 mV (capless_overshoot), both after three recorded attempts (doc/notes/capless-ringing.md). Both are in the pending list with their best figures.
- In the capless mode with no load VOUT recovers from an overshoot only as fast as the driver diode recharges Cm. The no-load capless wake-up overshoots to 1.234 V at ff_hot and settles slowly, and takes 10.4 us at ss_cold (doc/notes/capless-wake-tail.md).
- The model's capless frames take C_OUT at 100 pF and the sequencer's capless counts, but keep the 1 uF mode's loop crossovers, not the capless loop's.
