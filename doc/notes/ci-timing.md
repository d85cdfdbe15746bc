# CI run timing

The last clean-clone run of `.ci/run`, at commit 45f004c with an empty HOME on 8 cores, took 36 min 3 s, over the 30 minutes set for CI. The sign-off of hazwake_ldo took 1453 s for its rows and 438 s for its four planted faults. The capless mode added 43 runs (ringing, step, loop, wake, short, limit, quiescent, power-down, psrr and comp_rm with CAPLESS high). signoff starts runs in the order of the rows, so the capless step and ringing rows, the longest of the mode, come first among the project's rows. The 1 uF wake runs stop at 120 us, the VIN-late wake at 230 us and the restart at 130 us, and the capless step comes at 40 us, each with the same figures at tt. The faults take longer than before because the isolation bench is back on the default integration order (see below), and psw_ready_on_en runs it at three corners.

A run at commit da10f3d, before the last of these cuts, took 34 min 39 s with 1709 s for the rows. The older table below is from the run at commit a74a5e0.

## Run at commit a74a5e0

`.ci/run` on a clean clone with an empty HOME took 28 min 17 s of wall time on 8 cores, at commit a74a5e0. The sign-off of hazwake_ldo took 1199 s for its rows and 412 s for its three planted faults, and that of hazwake_pass under half a minute. The faults take longer than their benches because signoff shares the cores among the faults, so the three isolation runs of psw_ready_on_en go two and then one. signoff runs the benches side by side, one ngspice thread each. The times below are from that run, each taken from the creation of a run's first file to its last, with up to seven other runs on the machine.

| Bench | Corner | Runs | Wall time (s) |
|---|---|---|---|
| accuracy | each | 30 samples | 2 to 3 |
| limit | each | 1, and 10 samples | 3 to 11 |
| loop | tt, ss_cold, ff_hot | 1 (18 ngspice runs) | 51, 60, 56 |
| psrr | each | 1 | 2 to 3 |
| step | each | 1 | 15 to 17 |
| dropout | ss_cold | 1 | 10 |
| quiescent | tt | 1 | 18 |
| ls_powerup | each | 1 | 4 |
| powerdown | tt, ss_cold, ff_hot | 1 | 157, 152, 156 |
| powerup | tt, ss_cold, ff_hot | 1 | 95, 105, 93 |
| isolation | tt, ss_cold, ff_hot | 1 | 176, 194, 214 |
| wake | tt, ss_cold, ff_hot | 7 (loads, EN edges, CLK held) | 35 to 270 |
| wake_restart | tt, ss_cold, ff_hot | 1 | 202, 187, 211 |
| wake_vin_late | tt, ss_cold, ff_hot | 1 | 375, 333, 398 |
| short | tt, ss_cold, ff_hot | 1 | 64 |
| model | tt, ss_cold, ff_hot | 1 (6 ngspice runs and one Icarus run) | 252, 238, 284 |
| logic | once | Icarus and Verilator | 33 |
| flow | once | OpenROAD flow and a timing run | 54 |

A second clean-clone run at commit 19e058c, after the model's defaults and the datasheet, passed in 29 min 4 s with the same verdicts and the same value for every row (1289 s for the rows and 355 s for the faults). CI is therefore close to its 30 minutes. Stopping the model bench's wake-up at 100 us instead of the wake bench's 160 us would save about a minute of it, but at ff_hot the later settled value moves the wake-up time from 42.21 us to 42.05 us, so the model bench keeps the wake bench's 160 us.

The 300 us wake with VIN late is the longest single run. The transistor-view benches (powerdown, powerup, isolation) take minutes for their few microseconds to milliseconds of transient because of the sequencer's 600 transistors. The model bench spends most of its time on the transistors' wake-up that it compares with.

## Faster power-down and isolation runs

The power-down bench now caps its step at 1 us over its 1 ms transient (it was 100 ns). The isolation bench ran second-order gear for a while. In single runs on an otherwise idle machine the power-down case at tt took 29 s of CPU time instead of 195 s with the same figures (3.0449 nA at tt, 59.577 nA at ff_hot with the CAPLESS gates), and the isolation case at ff_hot 55 s instead of 208 s with the same peaks. The planted fault psw_ready_on_en is still caught (READY at 101.21% of VDD at ss_cold). Second-order gear for every deck was also tried and not kept: it gained nothing on the power-down run and slowed the VIN-late wake-up to 424 s of CPU time.

Second-order gear on the isolation bench was dropped again. After the capless switches were added to the core, the isolation case at tt stopped with "timestep too small" at 1.114 us (node vin) with maxord 2, with or without a 5 ns step ceiling and with a weaker Cm tie, and ran through without it (READY at 0.0011% of VDD, 197 s on a busy machine).
