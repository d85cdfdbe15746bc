# hazwake_ldo

hazwake_ldo is a 1.2 V, 20 mA PMOS low-dropout regulator hard macro for IHP SG13G2. It supplies the analog domain of an image-sensor chip, which is switched on for each frame and off between frames, so its main figure is the wake-up: from EN rising to a settled output within 80 us. The output capacitor (1 uF off chip, 10 mOhm ESR) sets the dominant pole. A sense device beside the pass array returns a clamped, low-passed share of the load current into the error amplifier's tail, so the amplifier idles at a few microamperes and speeds up with the load. The wake-up charges the output at an inrush current limit. A sequencer on a switched 1.2 V supply releases the limit to its normal level once a fixed count is done and the output-good comparator is high in its synchronised sample, and READY rises once the output has stayed good for 40 clocks.

Every analog block is a hand-written SPICE subcircuit of sg13_hv devices (lv devices on the VDD side), rppd resistors and cap_cmim capacitors in `spice/`. The pass array is drawn from the kit's PCells by `scripts/layout/hazwake_pass.py` and checked and extracted by signoff. The sequencer is SystemVerilog in `rtl/`, synthesised by Yosys to sg13g2_stdcell and placed and routed by the kit's OpenROAD flow (`flow/`). Both of its views are written from the routed netlist. Benches that clock it run its event view (the routed gate netlist with the kit's Verilog cell models in Icarus through ngspice's d_cosim, kit cells at transistor level on every pin); the power-down, power-up, quiescent and isolation benches run the kit's transistor netlists of the same cells. The sequencer is also checked in Icarus and Verilator around a real-number model of the regulator (`rtl/hazwake_ldo_model.sv`), whose parameters come from block runs at each corner. The datasheet is doc/datasheet.md.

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
 CAPLESS --> hazwake_psw (CAPLESS AND EN) --> hazwake_ls --> cl_hv, cl_hvb --> hazwake_comp (Cm, Rm across the pass;
             hazwake_psw (while en_seq) --> hazwake_seq counts 16/8     Cc into COMP, 15 uA load), hazwake_ea, hazwake_dis
```

## Results

In the clean-clone CI run of `.ci/run` at commit 71bb43d (25 December 2026), `signoff run signoff/hazwake_ldo.toml` ended SIGNOFF OPEN: 56 of its 62 row items passed at their corners, and the six that failed, capless_ringing, capless_overshoot, capless_line, capless_release, capless_release_settle and capless_load_on, are on the pending list after three or more recorded attempts each. All four planted faults (two in the circuit, one in the capless compensation and one in the sequencer's RTL) were caught. `signoff run signoff/hazwake_pass.toml` ended SIGNOFF PASS on the drawn pass array: DRC, LVS, extraction, its on-resistance row and the layout fault. So the 1 uF mode is signed off and the capless mode is not. doc/datasheet.md gives every row at each corner with its limit and source, the curves and the model's figures.

Every bench of hazwake_ldo ran with Magic's extraction of the drawn pass array (capacitance only) in place of its schematic, and the other blocks as schematics with estimated wire loads; signoff's table calls these rows "on the schematic" because the other blocks are. Rows with samples give mean less or plus 3 sigma of the fixed-seed mismatch samples. The main figures of that run, with CAPLESS low and 1 uF:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| wake-up, EN to VOUT within 1 % for good at 1 mA (us) | 36.78 | 35.89 | 41.39 | at most 80 |
| peak VIN current during the wake-up (mA) | 36.9 | 39.1 | 37.1 | at most 60 |
| model's wake-up against the transistors' (%) | 1.19 | 1.24 | 5.58 | at most 10 |
| quiescent VIN current, no load (uA) | 20.2 | | | at most 50 |
| power-down current, VIN and VDD (nA) | | | 60.4 | at most 200 |
| dropout at 20 mA (mV) | | 142.2 | | at most 250 |
| lowest phase margin of nine loads (deg) | 55.2 | 59.1 | 56.1 | at least 45 |
| undershoot, 1 to 20 mA in 1 us (mV) | 8.8 | 6.6 | 11.6 | at most 50 |
| sequencer's slack, routed, slow and fast corners with 5 % derate (ns) | 0.126 | | | at least 0 |

With CAPLESS high and 50 to 200 pF on chip, in the same run:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| wake-up at 1 mA, 100 pF (us) | 5.94 | 7.73 | 4.79 | at most 10 |
| highest VOUT during that wake-up (V) | 1.200 | 1.200 | 1.205 | at most 1.26 |
| highest VOUT of the wake-up at no load, 50 and 200 pF (V) | 1.214 / 1.205 | 1.202 / 1.202 | 1.216 / 1.232 | at most 1.26 |
| READY less VOUT within 1 % at no load, 50 and 200 pF (us) | 13.60 / 12.95 | 9.37 / 9.06 | 14.04 / 11.12 | at least 0 |
| EN to READY (us) | 18.25 | 18.25 | 18.25 | at most 25 |
| lowest phase margin, nine loads, 50 and 200 pF (deg) | 72.0 | 64.9 | 63.9 | at least 45 |
| undershoot, 1 to 20 mA in 1 us, 100 pF (mV) | 24.7 | 18.9 | 31.8 | at most 65 |
| overshoot, 20 to 1 mA in 1 us, 100 pF (mV) | 113.3 | 102.3 | 127.4 | at most 100 (not met) |
| largest ratio of successive ringing peaks, 100 uA step | 1.83 | 1.63 | 2.18 | at most 0.5 (not met) |
| VIN 1.8 to 3.3 V and back in 1 us, largest deviation of VOUT (mV) | 1448.3 | 1457.0 | 1439.4 | at most 100 (not met) |
| no load to 20 mA in 1 us, undershoot (mV) | 114.9 | 87.9 | 146.6 | at most 100 (not met) |
| 20 mA to no load in 1 us, overshoot (mV) | 334.5 | 292.3 | 380.4 | at most 100 (not met) |
| highest VOUT after EN falls at 1 mA (V) | 1.2010 | 1.2007 | 1.2019 | at most 1.26 |
| limit loop margin, 100 pF (deg) | 57.0 | 82.6 | 52.0 | at least 45 |
| quiescent VIN current, no load (uA) | 32.1 | | | at most 50 |
| power-down current with CAPLESS high (nA) | | | 61.0 | at most 200 |

The capless rows are the project's own, set by the plan's capacitor-less option. The capless mode's design, its plots and the wrong-strap cases are in the datasheet. The ringing, the overshoot and the large-signal misses come from the class-A gate drive at light load, which pulls GATE up only with the driver diode's current (doc/notes/capless-ringing.md). A window around the setpoint with a boost of that diode and a pull-down of GATE was built for the large-signal rows and removed after twelve recorded attempts, because it kept the light-load loop cycling and left the capless ac benches without an operating point (doc/notes/capless-window.md). A 15 uA minimum load in the capless mode brought the wake-up at no load into its rows.

The logic bench printed 0 failures in Icarus and Verilator and the reset test 0 unknown outputs, and the routed sequencer had no routing or antenna violations. The power-down current at ff_hot splits into 54.3 nA from VIN and 6.1 nA from VDD (the powerdown bench prints the two shares). At tt the accuracy bench without mismatch gives 1.2045 V, 1.2010 V and 1.1982 V at 0, 1 and 20 mA. The pass array (6302 um2) read 8.67 Ohm at VSG 1.14 V at ss_cold against the 11.8 Ohm of its own row, and its straps add 99.5 mOhm from VIN to VOUT by the layout script's count from the drawn sizes.

The wake-up at tt is plotted in doc/plots/wake_tt.png (VOUT, GATE, VIN current, EN and READY), drawn by `make wake`, and the array in doc/plots/pass_layout.png, drawn by `make pass-plot`. The datasheet's other curves are drawn by `make plots`.

![wake-up at tt](doc/plots/wake_tt.png)

### Runs outside CI

`make crossings` runs the short benches once at six corners that the locked ones leave out (slow at 85 C, fast at -40 C with VIN 1.6 V, each process with the other side's passives, VDD at both 10% ends). Every row was met there; the figures and a bench fault found on the way are in doc/notes/crossings.md. `make wake-transistor` runs the wake bench with the sequencer's transistor view; it stopped before the release in three recorded attempts, so the two views' wake-up times are not compared (see Known problems).

## Known problems

- The wake bench with the sequencer's kit cells at transistor level stops with "timestep too small" at a clock edge (15.5 us at tt with the sign-off options). Every rail and the sequencer's nets fail together, and the same deck with the event view runs through (doc/notes/seq-timestep.md). The event view in the sign-off benches avoids it, but the event view's wake-up has not been checked against the transistor view's, which is in the pending list.
- The event view runs one analysis in a process, so the limit and loop benches are command benches (scripts/run_cases.tcl) that run one ngspice for each case. It also sets maxord=2 for every deck that includes it, because ngspice 45 writes past a heap block with maxord=1 and an XSPICE bridge.
- The pass array reads 8.67 Ohm at VSG 1.14 V at ss_cold, above the 7 Ohm of the plan's dropout budget. The dropout at 20 mA is 142.2 mV against 250 mV, because the driver pulls GATE to about 26 mV at the dropout point, not 0.3 V as the budget assumed.
- EAO sits at about 0.2 V at ff_hot with no load, under the 0.3 V that the plan aimed at. The phase margin there is 84 degrees and VOUT stays within the rows.
- The model's wake-up agrees with the transistors' within 1.3 % at tt and ss_cold but only within 5.6 % at ff_hot. There the transistors' output overshoots its 1 % band by about 3 mV after the ramp and comes back more slowly than the model's (doc/notes/model-handover.md). The figure was 7.5 % before the wake-up runs were cut to 12 us after READY; the earlier settled window moved the transistors' wake-up at ff_hot from 42.26 to 41.39 us, with neither the circuit nor the model changed (doc/notes/ci-timing.md).
- The model's pgood threshold and hysteresis, the VIN at which its bias starts, its discharge resistance and its quiescent current are design values, not block runs, and the logic bench runs the model at its typical figures only.
- The flow's `make lvs` fails as installed and is not run, and the flow's GDS gets no KLayout DRC or LVS. The flow places and routes the project's own synthesised netlist, and both views of the sequencer are written from its routed netlist.
- In the capless mode a 100 uA load step at light load rings (capless_ringing), and the step from 20 mA back to 1 mA overshoots by more than 100 mV (capless_overshoot). Both are in the pending list, with the cause in doc/notes/capless-ringing.md.
- In the capless mode the pass cannot sink current and only the driver's diode pulls GATE up, so at no load and 1 mA a VIN step of 1.5 V in 1 us lifts VOUT by about 1.4 V, a release of the load to none leaves VOUT about 0.3 V high for tens of microseconds, and a step from no load to 20 mA undershoots by up to 147 mV (capless_line, capless_release, capless_release_settle, capless_load_on, all pending). The setpoint window for these cases was removed (doc/notes/capless-window.md), and the plan's next step, a buffer between the driver and the pass gate with Cm moved to EAO, was not attempted. The window's own rows are in the pending list as not built.

## Pins

The pins, their levels and the operating conditions are in doc/datasheet.md.

## Use

The project needs `signoff`, the sign-off command of this design flow, on the PATH. Its verdict is the project's: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list. The other tools (ngspice 45 with its d_cosim code model, Yosys, Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow scripts, KLayout with its Python module, Magic, Netgen, tclsh with tcllib) come with the IHP SG13G2 kit image, `PDK_ROOT` defaults to `/opt/pdk` and `FLOW_HOME` to `/opt/orfs/flow`. gnuplot is installed from Debian as gnuplot-nox, which draws the PNG plots without a display.

    make wake     # builds the netlists, runs the wake-up at tt, prints its figures and draws doc/plots/wake_tt.png
    make test     # measurement, logic and layout-rule tests, then signoff run on every configuration and the pending list

`make` alone builds what the benches include: the sequencer, synthesised and routed by the OpenROAD flow in about a minute, as `build/hazwake_seq.spice` (transistor view) and `build/hazwake_seq_event.vvp` (event view), and the pass array as `build/layout/hazwake_pass.gds`. CI runs `.ci/run`, which installs gnuplot-nox where it is missing and calls `make test`. `make wake` took 3 min 33 s on a clean clone with the machine otherwise idle (build, and the wake bench at tt with its six variants side by side), before the build ran the OpenROAD flow. With the flow in the build and the wake bench at eight variants (the capless wake-up among them), `make wake` took 4 min 12 s on a clean clone of commit a63f04a on the idle machine, and 14 min 33 s on a clean clone held to two cores. Runs outside CI: `make crossings`, `make wake-transistor`, `make pass-plot`, `make plots` (the datasheet's curves, about 8 minutes), `make datasheet-table RUN="..."` (the datasheet's table from the last sign-off reports), `make flow` (the flow bench again into build/flow_bench, which must give the build's routed netlist) `make logic-bench` (the sequencer's bench around the model), and `make capless-wake-20ma` and `make wrong-strap` (the capless wake-up at 20 mA and both wrong straps, into build/capless; see the note on the capless runs).

## CI timing

`.ci/run` on a clean clone with an empty HOME took 22 min 17 s and 140.9 CPU-minutes on 8 cores at commit 71bb43d, 23 min 57 s and 151.6 CPU-minutes at commit 24e219a 20 min 24 s and 127.6 CPU-minutes at commit 4670105, and 29 min 8 s and 184.4 CPU-minutes at commit 762f874. The later three changed only documents, comments, the pending list, the datasheet table's script and a measurement script's tidy-up, and all four ended with the same verdicts. The wall time is within the 30 minutes set for CI, by under a minute in the last run. The CPU time of the same benches moved by up to 44 % between runs, so it meets the 150 CPU-minutes in two runs of four (ci_cpu_time in the pending list). On 2 cores the slowest run is about 92 minutes of simulation, within the 120 minutes at which CI stops. The times and the runs shortened for them are in doc/notes/ci-timing.md.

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
