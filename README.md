# hazwake_ldo

hazwake_ldo is a 1.2 V, 20 mA PMOS low-dropout regulator hard macro for IHP SG13G2. It supplies the analog domain of an image-sensor chip, which is switched on for each frame and off between frames, so its main figure is the wake-up: from EN rising to a settled output within 80 us. The output capacitor (1 uF off chip, 10 mOhm ESR) sets the dominant pole. A sense device beside the pass array returns a clamped, low-passed share of the load current into the error amplifier's tail, so the amplifier idles at a few microamperes and speeds up with the load. The wake-up charges the output at an inrush current limit. A sequencer on a switched 1.2 V supply releases the limit to its normal level once a fixed count is done and the output-good comparator has agreed for two clocks, and READY rises once the output has stayed good for 40 clocks.

Every analog block is a hand-written SPICE subcircuit of sg13_hv devices (lv devices on the VDD side), rppd resistors and cap_cmim capacitors in `spice/`. The pass array is drawn from the kit's PCells by `scripts/layout/hazwake_pass.py` and checked and extracted by signoff. The sequencer is SystemVerilog in `rtl/`, synthesised by Yosys to sg13g2_stdcell. Benches that clock it run its event view (the gate netlist with the kit's Verilog cell models in Icarus through ngspice's d_cosim, kit cells at transistor level on every pin); the power-down, power-up, quiescent and isolation benches run the kit's transistor netlists of the same cells. The sequencer is also placed and routed by the kit's OpenROAD flow (`flow/`), and checked in Icarus and Verilator around a real-number model of the regulator (`rtl/hazwake_ldo_model.sv`), whose parameters come from block runs at each corner. The datasheet is doc/datasheet.md.

## Block diagram

```
 VDD domain                                        VIN domain (sg13_hv)
 VDD --> hazwake_psw --VDD_SEQ--> hazwake_seq      IBIAS -> hazwake_bias -> tail, limit and clamp currents
 EN  --+-> (header, reset hold,    ^  | release    en_hv, en_hvb (bias, driver, limit, pgood, discharge)
       |    isolation) --en_seq----+  | READY          ^
 CLK --|--------------------------->  v                |
       |   hazwake_psw isolation --> release --> hazwake_ls --> lim_hvb --> hazwake_ilim --V_CS--+
       |                         --> READY                                   ^ sense_lim         |
       +----------------------------------------> hazwake_ls (en)            |                   v
       pgood_lv <-- hazwake_pgood <-- PG tap                          hazwake_pass <-- hazwake_drv <-- EAO
                                                                        | sense_ab            ^
 VREF -----------------------------------------------> hazwake_ea ------+---------------------+
                                                         ^ FB                          VOUT --+-- 1 uF, 10 mOhm
                                                         +-- hazwake_div <-----------------+
                                                             hazwake_dis (EN low, and 1 mA bleed at the inrush level)
```

## Results

Every figure below is from the clean-clone CI run of `.ci/run` (`signoff run` on both configurations, 24 December 2026, commit given in the CI section). dropout, phase margin, undershoot and PSRR ran with Magic's extraction of the drawn pass array (capacitance only) in place of its schematic, and the other blocks as schematics with estimated wire loads; signoff's table calls these rows "on the schematic" because the other blocks are. Every other figure is from the schematics. Rows with samples give mean less or plus 3 sigma of the fixed-seed mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| wake-up, EN to VOUT within 1% for good, 1 mA (us) | at most 80 | 36.79 | 35.87 | 42.21 | wake | schematic, event view |
| peak VIN current during the wake-up (mA) | at most 60 | 36.9 | 39.1 | 37.1 | wake | schematic, event view |
| READY after VOUT within 1% (us) | at least 0 | 39.5 | 39.4 | 33.0 | wake | schematic, event view |
| quiescent VIN current, no load (uA) | at most 50, tt | 20.2 | | | quiescent | schematic, transistor view |
| power-down current, VIN and VDD (nA) | at most 200, ff_hot | | | 54.1 | powerdown | schematic, transistor view |
| VOUT after the discharge (mV) | at most 12 | 0.044 | 0.089 | 0.015 | powerdown | schematic, transistor view |
| VOUT after the supplies ramp with EN low, both orders (mV) | at most 12 | 0.0017 | 0.0015 | 0.0035 | powerup | schematic, transistor view |
| dropout at 20 mA (mV) | at most 250, ss_cold | | 142.2 | | dropout | extracted pass array |
| phase margin, nine loads from 0 to 20 mA (deg) | at least 45 | 55.3 | 59.3 | 56.2 | loop | extracted pass array |
| undershoot, 1 to 20 mA in 1 us (mV) | at most 50 | 8.8 | 6.6 | 11.6 | step | extracted pass array |
| PSRR at 10 kHz, 20 mA, VIN 1.8 V (dB) | at least 40 (stretch) | 58.7 | 59.6 | 57.7 | psrr | extracted pass array |
| lowest VOUT, 30 samples (V) | at least 1.152 | 1.1766 | 1.1771 | 1.1763 | accuracy | schematic |
| highest VOUT, 30 samples (V) | at most 1.248 | 1.2245 | 1.2227 | 1.2274 | accuracy | schematic |
| inrush limit, 10 samples (mA) | 25 to 60 | 33.8 to 36.8 | 34.3 to 38.2 | 34.6 to 37.2 | limit | schematic |
| normal limit (mA) | at least 30 | 51.0 | 57.0 | 49.5 | limit | schematic |
| limit-loop phase margin, both levels (deg) | at least 45 | 79.9 | 89.4 | 77.1 | limit | schematic |

The project's own rows, at every corner:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| READY after VOUT within 1% at 0, 10 and 20 mA (us) | at least 0 | 36.6 | 36.8 | 36.7 | wake |
| peak VIN current, EN 10 ns before and after a CLK edge (mA) | at most 60 | 36.9 | 39.1 | 37.1 | wake |
| peak VIN current, CLK held (mA) | at most 60 | 36.9 | 39.1 | 37.1 | wake |
| peak VIN current, VIN 100 us after EN (mA) | at most 60 | 52.5 | 39.1 | 47.1 | wake_vin_late |
| READY after VOUT within 1%, VIN 100 us after EN (us) | at least 0 | 32.8 | 39.3 | 28.5 | wake_vin_late |
| peak VIN current after EN low for one clock in the ramp (mA) | at most 60 | 36.9 | 39.1 | 37.1 | wake_restart |
| release shifter output after that restart (% of VIN) | at most 10 | 0.00006 | 0.00004 | 0.00003 | wake_restart |
| wake-up from the second EN edge (us) | at most 80 | 19.5 | 18.6 | 24.8 | wake_restart |
| READY after VOUT within 1%, after the restart (us) | at least 0 | 54.8 | 55.6 | 49.5 | wake_restart |
| peak VIN current, wake-up into 0.1 Ohm (mA) | at most 60 | 36.8 | 37.8 | 37.3 | short |
| READY with the flops powering up at 1 (% of VDD) | at most 10 | 0.0012 | 0.0011 | 0.0002 | isolation |
| release shifter output in the same run (% of VIN) | at most 10 | 0.00001 | 0.00001 | 0.00002 | isolation |
| inrush limit, 10 samples (mA) | 25 to 60 | | 34.3 to 38.2 | 34.6 to 37.2 | limit |
| level-shifter OUT without VDD, from a forced high start (mV) | at most 12 | 0.0000003 | 0.000000002 | 0.00007 | ls_powerup |

The power-down current at ff_hot is 54.1 nA, of which VIN supplies about 50 nA and VDD about 4.5 nA (the powerdown bench prints the two shares). At tt the accuracy bench without mismatch gives 1.2045 V, 1.2010 V and 1.1982 V at 0, 1 and 20 mA, and EAO is 0.396 V at no load (0.203 V at ff_hot). In the same CI run `signoff run signoff/hazwake_pass.toml` passed DRC and LVS on the drawn array (6302 um2), and its own row, the on-resistance at VSG 1.14 V and 50 mV, read 8.67 Ohm at ss_cold against 11.8 Ohm. The array's straps add 99.5 mOhm from VIN to VOUT, by the layout script's count from the drawn sizes. The two planted circuit faults and the layout fault were each caught.

The wake-up at tt is plotted in doc/plots/wake_tt.png (VOUT, GATE, VIN current, EN and READY), drawn by `make wake`, and the array in doc/plots/pass_layout.png, drawn by `make pass-plot`.

![wake-up at tt](doc/plots/wake_tt.png)

![pass array](doc/plots/pass_layout.png)

### Runs outside CI

`make crossings` runs the short benches once at six corners that the locked ones leave out (slow at 85 C, fast at -40 C with VIN 1.6 V, each process with the other side's passives, VDD at both 10% ends). Every row was met there; the figures and a bench fault found on the way are in doc/notes/crossings.md. `make wake-transistor` runs the wake bench with the sequencer's transistor view; it stopped before the release in three recorded attempts, so the two views' wake-up times are not compared (see Known problems).

## Known problems

- The wake bench with the sequencer's kit cells at transistor level stops with "timestep too small" at a clock edge (15.5 us at tt with the sign-off options). The event view in the sign-off benches avoids it, but the event view's wake-up has not been checked against the transistor view's, which is in the pending list.
- The event view runs one analysis in a process, so the limit and loop benches are command benches (scripts/run_cases.tcl) that run one ngspice for each case. It also sets maxord=2 for every deck that includes it, because ngspice 45 writes past a heap block with maxord=1 and an XSPICE bridge.
- The pass array reads 8.67 Ohm at VSG 1.14 V at ss_cold, above the 7 Ohm of the plan's dropout budget. The dropout at 20 mA is 142.2 mV against 250 mV, because the driver pulls GATE to about 26 mV at the dropout point, not 0.3 V as the budget assumed.
- EAO sits at about 0.2 V at ff_hot with no load, under the 0.3 V that the plan aimed at. The phase margin there is 89 degrees and VOUT stays within the rows.
- The model's wake-up agrees with the transistors' within 1.3 % at tt and ss_cold but only within 7.3 % at ff_hot. There the transistors' output overshoots its 1 % band by about 3 mV after the ramp and comes back more slowly than the model's (doc/notes/model-handover.md).
- The model's pgood threshold and hysteresis, the VIN at which its bias starts, its discharge resistance and its quiescent current are design values, not block runs, and the logic bench runs the model at its typical figures only.
- The OpenROAD flow synthesises the RTL with its own script, so the routed netlist is not the gate netlist that the event view simulates. The flow's `make lvs` fails as installed and is not run, and the flow's GDS gets no KLayout DRC or LVS.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 3.3 V | regulator input and analog supply |
| VDD | supply | 1.2 V within 10% | logic supply of the EN input, the switched sequencer supply and READY |
| GND | ground | | common ground and substrate |
| VREF | input | 0.4 V | reference, taken as ideal |
| IBIAS | input | 1 uA sink | bias current into an NMOS diode |
| EN | input | VDD | enable, asynchronous; low switches the sequencer's supply off, holds release and READY low and discharges VOUT; must be low while VDD ramps |
| CLK | input | VDD | 1 MHz clock |
| VOUT | output | 1.2 V | regulated output, 0 to 20 mA |
| READY | output | VDD | high once the limit is released and VOUT has been good for 40 clocks |

## Use

The project needs `signoff`, the sign-off command of this design flow, on the PATH. Its verdict is the project's: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list. The other tools (ngspice 45 with its d_cosim code model, Yosys, Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow scripts, KLayout with its Python module, Magic, Netgen, tclsh with tcllib) come with the IHP SG13G2 kit image, `PDK_ROOT` defaults to `/opt/pdk` and `FLOW_HOME` to `/opt/orfs/flow`. gnuplot is installed from Debian as gnuplot-nox, which draws the PNG plots without a display.

    make wake     # builds the netlists, runs the wake-up at tt, prints its figures and draws doc/plots/wake_tt.png
    make test     # measurement, logic and layout-rule tests, then signoff run on every configuration and the pending list

`make` alone builds what the benches include: the synthesised sequencer as `build/hazwake_seq.spice` (transistor view) and `build/hazwake_seq_event.vvp` (event view), and the pass array as `build/layout/hazwake_pass.gds`. CI runs `.ci/run`, which installs gnuplot-nox where it is missing and calls `make test`. `make wake` took 3 min 33 s on a clean clone with the machine otherwise idle (build, and the wake bench at tt with its six variants side by side). Runs outside CI: `make crossings`, `make wake-transistor`, `make pass-plot`, `make plots` (the datasheet's curves, about 8 minutes), `make flow` (the OpenROAD flow into build/flow) and `make logic-bench` (the sequencer's bench around the model).

## CI timing

`.ci/run` on a clean clone with an empty HOME took 22 min 22 s of wall time on 8 cores (146 CPU-minutes), at commit 40d87d0. The sign-off of hazwake_ldo took 1109 s for its rows and 184 s for its two planted faults, and that of hazwake_pass under half a minute. signoff runs the benches side by side, one ngspice thread each. The times below are from that run, each taken from the creation of a run's first file to its last, with up to seven other runs on the machine.

| Bench | Corner | Runs | Wall time (s) |
|---|---|---|---|
| accuracy | each | 30 samples | 3 to 4 on average, 6 at most |
| limit | each | 1, and 10 samples | 4 to 6, samples 5 on average, 12 at most |
| loop | tt, ss_cold, ff_hot | 1 (18 ngspice runs) | 52, 62, 60 |
| psrr | each | 1 | 4 to 5 |
| step | each | 1 | 16 to 17 |
| dropout | ss_cold | 1 | 14 |
| quiescent | tt | 1 | 21 |
| ls_powerup | each | 1 | 5 to 6 |
| powerdown | tt, ss_cold, ff_hot | 1 | 189, 192, 198 |
| powerup | tt, ss_cold, ff_hot | 1 | 110, 125, 103 |
| isolation | tt, ss_cold, ff_hot | 1 | 145, 152, 164 |
| wake | tt, ss_cold, ff_hot | 7 (loads, EN edges, CLK held) | 188, 174, 210 on average; 255 at most |
| wake_restart | tt, ss_cold, ff_hot | 1 | 228, 215, 241 |
| wake_vin_late | tt, ss_cold, ff_hot | 1 | 360, 338, 411 |
| short | tt, ss_cold, ff_hot | 1 | 70, 67, 71 |

The 300 us wake with VIN late is the longest single run. The transistor-view benches (powerdown, powerup, isolation) take minutes for their few microseconds to milliseconds of transient because of the sequencer's 600 transistors.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the sequencer's event view, and the top netlist hazwake_ldo |
| rtl/, tb/ | the sequencer, the real-number model, the sequencer's own Icarus testbench, the bench around the model and its reset test |
| flow/ | the OpenROAD flow of the sequencer: configuration, constraints, hooks and the script that reads its reports |
| benches/ | the sign-off benches, block benches under benches/blocks, the model bench's block runs under benches/model and the decks of the plots under benches/plots |
| scripts/ | synthesis, netlist writer, layout and rule scripts, the case runner, post-processing of the benches, plots |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement and rule scripts, with their cases, and the planted faults |
| doc/ | the datasheet, the design review table, design notes and plots |
