# Level shifter, output-good comparator and discharge: block results

hazwake_ls, hazwake_pgood and hazwake_dis are hand-written subcircuits in spice/. Each has its own testbench in benches/blocks/, run by `tclsh scripts/blockrun.tcl CORNER DECK`. The figures below come from the schematics with estimated wire loads and without mismatch. Beside the three locked corners, the crossings ss_cold at VIN 3.3 V and ff_hot at VIN 1.6 V were run once with `vdd=` overrides.

The measurements sit in files of their own (ls_measure.sp, ls_powerup_measure.sp, pgood_measure.sp, dis_measure.sp, dis_bleed_measure.sp), which each testbench sources after its transient from `$ROOT/benches/blocks/`. They are not decks to run on their own. A testbench exits non-zero when its transient stops early or any measure fails. The tests ls_measure_test.sp, pgood_measure_test.sp and dis_measure_test.sp feed the measurements with waveforms of known answer, a stuck or incomplete waveform, a short transient and an empty plot, and exit non-zero on any miss. All three pass.

## hazwake_ls

The level shifter is a cross-coupled hv latch with an lv input inverter on VDD, and VIN-domain output inverters that were added after these tables were taken (see the note on the level shifter that started on at power-up). A keeper on OUT, a weak bias chain on OUTB and two cap_cmim skew it so that OUT low is its only stable state without VDD and the state it takes while VIN ramps. Each output is loaded in ls.sp by an hv gate of about 20 fF and a 10 fF route. Delays run from IN at VDD/2 to the output at VIN/2. Idle currents are the sum from VIN and VDD at the end of each state.

| Figure | tt | ss_cold | ff_hot | ss_cold, VIN 3.3 V | ff_hot, VIN 1.6 V |
|---|---|---|---|---|---|
| OUT rise delay (ns) | 23.8 | 31.0 | 11.6 | 14.3 | 28.0 |
| OUT fall delay (ns) | 1.5 | 2.1 | 1.5 | 3.4 | 1.1 |
| OUTB rise delay (ns) | 13.3 | 18.0 | 7.0 | 9.4 | 14.9 |
| OUTB fall delay (ns) | 1.4 | 1.9 | 1.5 | 3.9 | 1.0 |
| idle current, IN low (nA) | 0.014 | 0.071 | 0.63 | 0.001 | 0.60 |
| idle current, IN high (nA) | 0.019 | 0.065 | 18.4 | 10.1 | 0.25 |

The IN high current at high VIN is the bias chain, which is sized to stay under 50 nA. A fast, -40 C, VIN 3.3 V, VDD 1.08 V case, which is not among the runner's corners, gave 26.6 nA.

ls_powerup.sp holds VDD at 0 V for 10 ms. One copy has VIN present and OUT forced high at the start. Two more ramp VIN from 0 V in 100 us and in 5 ms.

| Figure | tt | ss_cold | ff_hot | ss_cold, VIN 3.3 V | ff_hot, VIN 1.6 V |
|---|---|---|---|---|---|
| OUT back below VIN/10 from forced high (us) | 12.0 | 912 | 0.48 | 0.65 | 8.1 |
| OUT peak, 100 us VIN ramp (mV) | 45 | 57 | 32 | 59 | 28 |
| OUT peak, 5 ms VIN ramp (mV) | 29 | 47 | 10 | 49 | 8.9 |

In the forced copy OUT stays below 1 uV from 1 ms to the end of the run, and every copy ends with OUT below 1 uV and OUTB at VIN.

## hazwake_pgood

The comparator has an hv PMOS input pair on one 0.5 uA bias unit, an NMOS mirror load with a switched eighth finger for hysteresis, and a second stage on two bias units in series. Its result is gated by EN_HVB and reaches VDD through an hv inverter on VDD and an lv inverter. In pgood.sp VBP comes from a diode-connected unit fed by 0.5 uA, pulled to VIN while disabled. PG is driven through 30 kOhm, ramped at 0.1 mV/us through VREF and then stepped from VREF - 20 mV to VREF + 20 mV and back. Thresholds are the PG voltage at which PGOOD crosses VDD/2, less VREF. Supply currents are taken from the VIN and VDD pins of the comparator alone.

| Figure | tt | ss_cold | ff_hot | ss_cold, VIN 3.3 V | ff_hot, VIN 1.6 V |
|---|---|---|---|---|---|
| rising threshold (mV) | 5.1 | 4.0 | 6.1 | 4.1 | 6.0 |
| falling threshold (mV) | -0.32 | -0.29 | -0.31 | -0.29 | -0.32 |
| hysteresis (mV) | 5.4 | 4.3 | 6.4 | 4.4 | 6.3 |
| delay, 20 mV overdrive, rising (ns) | 310 | 282 | 320 | 283 | 313 |
| delay, 20 mV overdrive, falling (ns) | 402 | 361 | 460 | 391 | 427 |
| VIN current, PGOOD high (uA) | 0.762 | 0.757 | 0.788 | 0.785 | 0.761 |
| VIN current, PGOOD low (uA) | 0.507 | 0.503 | 0.524 | 0.522 | 0.506 |
| VDD current, PGOOD high (nA) | 0.020 | 0.007 | 0.58 | 0.007 | 0.57 |
| tail headroom at PG 0.43 V (mV) | 721 | 390 | 2349 | 2088 | 651 |
| disabled: VIN and VDD current (nA) | 0.057 | 0.044 | 0.33 | 0.081 | 0.30 |

The disabled case has EN low through its own level shifter and PG at 0.45 V. The case without VIN has VDD up, EN high and PG at 0.45 V. PGOOD stays below 1 uV in both at every corner. The offset of the input pair and mirror was not simulated. The rising threshold sits 4 to 6 mV above VREF, or 11 to 16 mV at VOUT.

## hazwake_dis

The discharge path is an rppd of about 86 Ohm in series with an hv NMOS of w=200u, gated by EN_HVB. The bleed path is an rppd of about 900 Ohm with two series hv NMOS of w=20u, gated by EN_HV and LIM_HVB. In dis.sp both level shifters drive the block, VOUT carries 1 uF with 10 mOhm and 1 nH and starts at 1.2 V, and EN falls at 10 us. dis_bleed.sp holds VOUT at 1.2 V through 0.1 Ohm and steps through the inrush, released and disabled states. Its powered-down copy holds VOUT at 0 V with the controls at the levels of disabled level shifters.

| Figure | tt | ss_cold | ff_hot | ss_cold, VIN 3.3 V | ff_hot, VIN 1.6 V |
|---|---|---|---|---|---|
| time from EN to VOUT at 12 mV (us) | 452 | 485 | 398 | | 434 |
| time constant (us) | 98 | 105 | 87 | | 94 |
| peak discharge current (mA) | 12.1 | 11.2 | 13.8 | | 12.4 |
| EN falling to EN_HVB at VIN/2 (ns) | 48 | 56 | 30 | | 60 |
| path resistance at 1.2 V (Ohm) | 99 | 107 | 87 | 100 | 97 |
| bleed, inrush level (mA) | 1.03 | 0.95 | 1.23 | 1.09 | 0.98 |
| current after release (nA) | 0.007 | 0.023 | 1.7 | 0.00001 | 1.7 |

With EN_HV low and VOUT at 0 V the block draws less than 0.1 pA from all its pins at every corner. The fast, -40 C, VIN 3.3 V case gave a peak of 14.5 mA and a bleed of 1.32 mA. The gate of the discharge switch is about 0.5 pF, so the enable level shifter's OUTB drives far more than the 20 fF of the other outputs. Its pull-up was widened for this and charges it in 30 to 60 ns. With a time constant near 100 us, VOUT needs 400 to 490 us to fall from 1.2 V to 12 mV.
