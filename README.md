# hazwake_ldo

hazwake_ldo is a 1.2 V, 20 mA PMOS low-dropout regulator hard macro for IHP SG13G2. It supplies the analog domain of an image-sensor chip, which is switched on for each frame and off between frames, so its main figure is the wake-up: from EN rising to a settled output within 80 us. The output capacitor (1 uF off chip, 10 mOhm ESR) sets the dominant pole. A sense device beside the pass array returns a clamped, low-passed share of the load current into the error amplifier's tail, so the amplifier idles at a few microamperes and speeds up with the load. The wake-up charges the output at an inrush current limit. A counter on the 1.2 V logic supply releases the limit to its normal level after a fixed count, and READY rises once the count is done and an output-good comparator has agreed for 40 clocks.

Every analog block is a hand-written SPICE subcircuit of sg13_hv devices, rppd resistors and cap_cmim capacitors in `spice/`. The sequencer is SystemVerilog in `rtl/`, synthesised by Yosys to sg13g2_stdcell and simulated as the kit's transistor netlists in every bench that needs it.

## Block diagram

```
 VDD domain                                VIN domain (sg13_hv)
                                           IBIAS -> hazwake_bias -> tail, limit and clamp currents
 EN  --+------------------> hazwake_ls ---> en_hv, en_hvb (bias, driver, limit, pgood, discharge)
       |
 CLK --+--> hazwake_seq --release--> hazwake_ls --> lim_hvb --> hazwake_ilim --V_CS--+
              ^    |                                                ^ sense_lim      |
              |    +--READY--> READY                                |                v
              +-- pgood_lv <-- hazwake_pgood <-- PG tap          hazwake_pass <-- hazwake_drv <-- EAO
                                                                    | sense_ab          ^
 VREF ----------------------------------------------> hazwake_ea ---+------------------+
                                                        ^ FB                          VOUT --+-- 1 uF, 10 mOhm
                                                        +-- hazwake_div <-----------------+
                                                            hazwake_dis (EN low, and 1 mA bleed at the inrush level)
```

## Results

Figures at the typical corner (tt, VIN 1.8 V, 27 C, VDD 1.2 V).

| Figure | Limit | tt | Bench |
|---|---|---|---|
| wake-up, EN to VOUT within 1% for good, 1 mA (us) | at most 80 | 36.95 | wake |
| peak VIN current during the wake-up (mA) | at most 60 | 36.7 | wake |
| READY after VOUT within 1% (us) | at least 0 | 39.3 | wake |
| quiescent VIN current, no load (uA) | at most 50 | 20.2 | quiescent |
| power-down current, VIN and VDD (nA) | at most 200 at ff_hot | 11.9 (592 at ff_hot, unmet) | powerdown |
| VOUT after the discharge (mV) | at most 12 | 0.044 | powerdown |
| dropout at 20 mA (mV) | at most 250 at ss_cold | 133.5 at ss_cold | dropout |
| phase margin over nine loads, 0 to 20 mA (deg) | at least 45 | 55.0 (at 100 uA) | loop |
| crossover, 0 mA and 20 mA (kHz) | | 1.9 and 932 | loop |
| adaptive return ratio, dc and at crossover, worst load | | 0.088 and 0.008 | loop |
| undershoot, 1 to 20 mA in 1 us (mV) | at most 50 | 8.9 | step |
| lowest and highest VOUT over line and load, no mismatch (V) | 1.152 to 1.248 | 1.1980 and 1.2054 | accuracy (block run) |
| EAO at no load (V) | | 0.396 | accuracy (block run) |
| PSRR at 10 kHz, 20 mA, VIN 1.8 V (dB) | at least 40 (stretch) | 58.7 | psrr |
| inrush and normal current limit (mA) | 25 to 60, at least 30 | 34.9 and 50.3 | limit |
| limit-loop phase margin, inrush and normal (deg) | at least 45 | 107 and 88 | limit |
| VIN current into a 0.1 Ohm short at the inrush level (mA) | | 36.2 | limit |
| VOUT after VIN and VDD ramp with EN low, both orders (mV) | at most 12 | 0.0014 | powerup |

Every figure is from the schematic, with estimated wire loads and the kit's transistor netlists of the sequencer's cells. The bench column names the deck in `benches/`. The figures come from `signoff run signoff/hazwake_ldo.toml` as `.ci/run` ran it on a clean clone (the CI run timed below), at the sign-off options of `signoff/hazwake_ldo.toml`, except the two marked as a block run, which came from `tclsh scripts/blockrun.tcl tt benches/accuracy.sp` with the same models and options and no mismatch. Where the limit is set at another corner, that corner's figure is given as well. The other corners of that run are in the pending list and in the design notes.

The wake-up at tt is plotted in doc/plots/wake_tt.png (VOUT, GATE, VIN current, EN and READY), drawn by `make wake`.

![wake-up at tt](doc/plots/wake_tt.png)

### Wake-up cases

The cases of the design review table (R3, R4, C1, C3) run with `make wake-cases`, outside CI, through the block runner at tt.

The loads are resistors (1.2 kOhm, 120 Ohm, 60 Ohm, open). Five of the six cases with a running clock stopped at a clock edge with "timestep too small" (see Known problems), and their rows give what the run showed up to the stop.

| Case | Finding covered | Run | Result |
|---|---|---|---|
| EN 10 ns before a CLK edge | R3 | stopped at 31.5 us | peak VIN current 36.3 mA, READY low up to the stop |
| EN 10 ns after a CLK edge | R3 | stopped at 26.0 us | peak VIN current 36.3 mA, READY low up to the stop |
| CLK held low | R3 | complete, 100 us | VOUT within 1% 41.1 us after EN at the inrush level, peak 36.7 mA, READY never rises |
| 0 mA | C3 | stopped at 27.5 us | peak 36.3 mA; the settling after the ramp was not reached |
| 10 mA | R4, C1 | stopped at 43.5 us | peak 36.7 mA, VOUT above 1.08 V at 40.5 us, READY low up to the stop |
| 20 mA | R4, C1 | stopped at 65.5 us | peak 36.7 mA, VOUT above 1.08 V at 48.5 us and within 12 mV of 1.2 V from 55.5 us, READY low up to the stop |
| VIN 100 us after EN | R4 | complete, 220 us | VOUT within 1% 130.1 us after EN, READY 40.2 us after that, but peak VIN current 73.2 mA at the normal level (unmet, see the note on VIN arriving after the count) |

The C3 case (overshoot at no load lasting past READY) and the READY margin at 10 and 20 mA therefore remain open.

The same sign-off run also simulates ss_cold and ff_hot, and 30 mismatch samples of the accuracy bench at each corner. Those are first results of the corner step. What is unmet there, or not built at all (the drawn pass array, the real-number model, the OpenROAD flow), is listed in `signoff/pending`, which `make check` prints.

## Known problems

ngspice stops with "timestep too small" at clock edges in runs that clock the sequencer's standard cells. The bench drives CLK and EN straight from ideal sources, and the sign-off options (gear order 1, reltol 1e-4, trtol 3) are the one set of sixteen tried that runs the wake bench through at tt. It also runs through at ff_hot, but stops at 29 us at ss_cold. A run stops at the same edge every time, so the outcome is repeatable, but any change to the netlist or the bench can move it. Every other bench holds the clock, and those that regulate set the limit level directly instead of counting. The design notes in doc/notes give the trials and the other failures met so far.

The synthesised sequencer leaks about 380 nA from VDD in reset at ff, 85 C, so power-down current is 592 nA at ff_hot against 200 nA. The sequencer's supply has to be switched off while EN is low, which is not built yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 3.3 V | regulator input and analog supply |
| VDD | supply | 1.2 V within 10% | logic supply of the sequencer, the EN input and READY |
| GND | ground | | common ground and substrate |
| VREF | input | 0.4 V | reference, taken as ideal |
| IBIAS | input | 1 uA sink | bias current into an NMOS diode |
| EN | input | VDD | enable, asynchronous; low resets the sequencer and discharges VOUT; must be low while VDD ramps |
| CLK | input | VDD | 1 MHz clock |
| VOUT | output | 1.2 V | regulated output, 0 to 20 mA |
| READY | output | VDD | high once the release count is done and VOUT has been good for 40 clocks |

## Use

The project needs `signoff`, the sign-off command of this design flow, on the PATH. Its verdict is the project's: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list. The other tools (ngspice 45, Yosys, Icarus Verilog, Verilator, tclsh with tcllib) come with the IHP SG13G2 kit image, and `PDK_ROOT` defaults to `/opt/pdk`. gnuplot is installed from Debian as gnuplot-nox, which draws the PNG plots without a display.

    make wake     # builds the sequencer netlist, runs the wake-up at tt, prints its figures and draws doc/plots/wake_tt.png
    make test     # measurement and logic tests, then signoff run on every configuration and the pending list

`make` alone builds what the benches include (the synthesised sequencer as `build/hazwake_seq.spice`). CI runs `.ci/run`, which installs gnuplot-nox where it is missing and calls `make test`.

## CI timing

`.ci/run` on a clean clone with an empty HOME took 52 minutes of wall time on 8 cores (384 CPU-minutes), over the 30 minutes aimed at. signoff runs the benches side by side, one ngspice thread each. The times below are from that run, each taken from the creation of its deck to the last file of its run folder, with seven other runs on the machine.

| Bench | Corner | Runs | Wall time |
|---|---|---|---|
| accuracy | tt | 30 samples | 202 s each on average, 410 s at most |
| accuracy | ss_cold | 30 samples | 261 s each on average, 525 s at most |
| accuracy | ff_hot | 30 samples | 141 s each on average, 322 s at most |
| dropout | ss_cold | 1 | 76 s |
| limit | ff_hot | 1 | 153 s |
| limit | ss_cold | 1 | 167 s |
| limit | tt | 1 | 172 s |
| loop | ff_hot | 1 | 427 s |
| loop | ss_cold | 1 | 412 s |
| loop | tt | 1 | 458 s |
| ls_powerup | ff_hot | 1 | 5 s |
| ls_powerup | ss_cold | 1 | 5 s |
| ls_powerup | tt | 1 | 5 s |
| powerdown | ff_hot | 1 | 178 s |
| powerdown | ss_cold | 1 | 121 s |
| powerdown | tt | 1 | 120 s |
| powerup | ff_hot | 1 | 57 s |
| powerup | ss_cold | 1 | 80 s |
| powerup | tt | 1 | 67 s |
| psrr | ff_hot | 1 | 23 s |
| psrr | ss_cold | 1 | 19 s |
| psrr | tt | 1 | 24 s |
| quiescent | tt | 1 | 25 s |
| step | ff_hot | 1 | 92 s |
| step | ss_cold | 1 | 95 s |
| step | tt | 1 | 99 s |
| wake | ff_hot | 1 | 1482 s |
| wake | ss_cold | 1 | 560 s |
| wake | tt | 1 | 1517 s |

The 90 mismatch runs of the accuracy bench take most of the CPU time, and the two clocked wake runs that complete (tt and ff_hot) are the longest single runs. The logic and measurement tests before the sign-off take under a minute.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top netlist hazwake_ldo |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| benches/ | the sign-off benches, and block benches under benches/blocks |
| scripts/ | synthesis, netlist writer, post-processing of the benches, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, with their cases |
| doc/ | the design review table, design notes and plots |
