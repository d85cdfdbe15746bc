# CI run timing

## Runs cut for the capless rows

The capless mode's line, release and disable benches, and the wake-up at no load with 50 and 200 pF, raised the sign-off of hazwake_ldo to 9681 CPU-s (161 CPU-minutes) in 21 min 20 s of wall time on 8 cores (`signoff run signoff/hazwake_ldo.toml` at commit 69c0eb2, with a few other runs on the machine at its start), over the 150 CPU-minutes allowed to the whole of .ci/run. Seven runs were made shorter, each keeping its corners and cases. The capless wake-up cases keep their 40 us, because at 34 us VOUT at ss_cold with no load still moved by more than 1 mV over the last 10 us, so the wake post script found it unsettled.

| Bench | Before | After | Figures at tt, before and after |
|---|---|---|---|
| wake, 1 uF cases with a load, and the model bench's wake-up | stop 25 us after READY | stop 12 us after READY | wake-up 36.759 and 36.777 us, READY margin 39.492 and 39.474 us, peak VIN current 36.860 and 36.858 mA |
| wake_vin_late | stop 25 us after READY | stop 12 us after READY | READY margin 32.708 and 32.646 us, peak VIN current 52.000 mA in both |
| wake_restart | 130 us | 115 us | wake-up 19.499 and 19.512 us, READY margin 54.752 and 54.740 us |
| powerup | 100 us for each supply order | 75 us, 15 us after the later ramp | VOUT at most 0.0018 mV in both |
| step, capless case | step at 40 us, back at 60 us, 80 us run | step at 26 us, back at 36 us, 50 us run | undershoot 24.73 and 24.67 mV, overshoot 113.20 and 113.27 mV |
| ringing, cases with a window over 5 us (0, 10 and 100 uA) | largest step a two-thousandth of the window after the step | a thousandth | largest ratio 0.671 and 0.672 with 50 pF, 1.836 and 1.831 with 200 pF |
| step, 1 uF case | 60 us | 45 us | undershoot 8.82 mV in both |
| isolation | 5 us | 3 us, since every peak falls within 0.1 us of EN at 1 us | READY peak 0.0011128 and 0.0011121 % of VDD; 185.5 CPU-s after |

The settled VOUT of a 1 uF wake-up with a load is now the mean over 2 to 12 us after READY, where VOUT has been within its band for about 30 us. Each "after" figure is from `signoff sim` of that bench at tt (schematic, extracted pass array).

A clean-clone run of .ci/run at commit 18983d0, with every case cut to the "after" column and the ringing cases all at a thousandth, took 23 min 13 s and 145.9 CPU-minutes (8654 s user and 102 s system time), and hazwake_ldo ended SIGNOFF FAIL for two reasons. The 1 uF wake-up at no load stopped 12 us after READY found VOUT still creeping up by about 0.15 mV/us, more than 1 mV over its last 10 us, so the wake post script gave no wake-up time and wake_heavy_ready had no value at the three corners. That case now runs on 25 us after READY, as before, and gives 36.39, 35.51 and 35.86 us of wake-up and 38.86, 38.74 and 39.40 us of READY margin at tt, ss_cold and ff_hot. The ringing case at 20 mA and 200 pF at ss_cold read 2.13 from lobes of half a millivolt with the coarser step, so the four-microsecond windows keep the two-thousandth, which gives 1.628 at ss_cold with 200 pF again, at 10 uA.

The clean-clone run of .ci/run at commit 71bb43d, with the cases as in the table above, took 22 min 17 s of wall time and 140.9 CPU-minutes (8358 s user and 94 s system time) on 8 cores with an empty HOME, and hazwake_ldo ended SIGNOFF OPEN with only pending rows failing (1029 s for its rows and 56 s for its four planted faults). hazwake_pass ended SIGNOFF PASS. A second clean-clone run at commit 24e219a, whose changes to the first touch no bench, took 23 min 57 s and 151.6 CPU-minutes (8993 s user and 101 s system time) with the same verdicts (1117 s for the rows, 54 s for the faults). The same benches thus moved by 7 % in CPU time between two runs on this machine, and the total sits at the 150 CPU-minutes allowed, over it by 1.6 minutes in the second run. On 2 cores that is about 76 minutes of simulation, within the 120 minutes at which CI stops, but without the margin that the bound asks for. A third run at commit 4670105, which changed only documents and the pending list, took 20 min 24 s and 127.6 CPU-minutes (7569 s user and 87 s system time) with the same verdicts, so the CPU time of these benches spans 127.6 to 151.6 CPU-minutes over three runs. A fourth run at commit 762f874, which changed only documents and a comment, took 29 min 8 s and 184.4 CPU-minutes (10927 s user and 134 s system time) with the same verdicts (1362 s for the rows, 75 s for the faults), on a machine started three minutes before it with no other run on it. The span is thus 127.6 to 184.4 CPU-minutes over four runs, and the wall time came within a minute of the 30 minutes allowed.

The earlier settled window moves the 1 uF wake-up at ff_hot, where VOUT still rises slowly after READY: in that run the wake-up read 41.39 us against 42.26 us, and the model's disagreement 5.58 % against 7.53 %. Neither the circuit nor the model changed, so these moves come from the measurement alone.

## Run at commit 45f004c

The last clean-clone run of `.ci/run` before the capless rows, at commit 45f004c with an empty HOME on 8 cores, took 36 min 3 s, over the 30 minutes set for CI. The sign-off of hazwake_ldo took 1453 s for its rows and 438 s for its four planted faults. The capless mode added 43 runs (ringing, step, loop, wake, short, limit, quiescent, power-down, psrr and comp_rm with CAPLESS high). signoff starts runs in the order of the rows, so the capless step and ringing rows, the longest of the mode, come first among the project's rows. The 1 uF wake runs stop at 120 us, the VIN-late wake at 230 us and the restart at 130 us, and the capless step comes at 40 us, each with the same figures at tt. The faults take longer than before because the isolation bench is back on the default integration order (see below), and psw_ready_on_en runs it at three corners.

A run at commit da10f3d, before the last of these cuts, took 34 min 39 s with 1709 s for the rows. The older table below is from the run at commit a74a5e0.

## Shorter wake-type runs

A wake-up with the 1 uF output now stops 25 us after its own READY rises, where it ran to the fixed stop time of the slowest case. This holds for the wake bench with CAPLESS low, the VIN-late wake-up and the model bench's transistor wake-up, which runs the wake deck. The deck breaks the transient when READY crosses VLOGIC/2 and resumes it for 25 us. The old stop time (120 us, 230 us, and 160 us or more in the model bench) stays as a bound, so the case with CLK held, whose READY never rises, still ends at 120 us. The settled VOUT, the mean over the last 10 us, is then taken 15 to 25 us after READY.

ngspice drops trtol to 1 for the whole deck when it holds XSPICE devices (the event view's bridges and d_cosim). The same 1 uF runs set xtrtol to 7 and reltol to 5e-4, which cuts the iterations at every clock edge by about half. Most of the saving comes from this, because the runs spend their time at the clock edges, about 60 steps per edge against four steps of 100 ns between edges.

Two runs keep their old settings. The capless wake-up cases keep 40 us and the common tolerances, because with the looser tolerances the case at no load with 50 pF stops with "timestep too small" 26 ns after EN at tt. The restart bench keeps 130 us and the common tolerances, because with the looser tolerances it stops with "timestep too small" at 40.3 us at tt, and its READY comes at 97.5 us, so a stop after READY saves only about 6% of the run.

The planted fault psw_ready_on_en now reruns psw_isolation, a 2 us run of hazwake_psw and the release level shifter alone, with the sequencer's release and ready outputs high as soon as VDD_SEQ is up. The row psw_isolation_ready reads the READY peak from the start until EN_SEQ rises. The three corners take 7.7 CPU-s together, and the isolation bench's own rows stay as they were. The product meets both new rows (READY at most 0.00025% of VDD, ff_hot). With the fault's patch applied to a copy, `signoff sim signoff/hazwake_ldo.toml psw_isolation --corner ss_cold` misses psw_isolation_ready with READY at 100% of VDD, in 3.3 CPU-s against about 200 s for each isolation run.

CPU time is the user and system time that `/usr/bin/time -v` reports for `signoff sim signoff/hazwake_ldo.toml BENCH --corner CORNER` (with `-j 3` for the wake bench, `-j 1` for the others), so it counts every ngspice run of a bench at that corner. Before is commit 0db5afb and after is this change, both on the schematic with the extracted pass array, on a machine shared with up to ten other ngspice runs. The load moves a run's CPU time by up to about 20%. The figures are those of the main case (1 mA), in the order wake-up time (us), READY margin (us) and peak VIN current (mA), and for the model bench the transistors' wake-up (us) and the model's error (%).

| Bench | Corner | CPU-s before | CPU-s after | Figures before | Figures after |
|---|---|---|---|---|---|
| wake (10 cases) | tt | 1253 | 677 | 36.757, 39.495, 36.875 | 36.759, 39.492, 36.858 |
| wake (10 cases) | ss_cold | 1149 | 725 | 35.872, 39.380, 39.075 | 35.875, 39.377, 39.068 |
| wake (10 cases) | ff_hot | 1348 | 838 | 42.344, 32.907, 37.107 | 42.262, 32.989, 37.095 |
| wake_vin_late | tt | 345 | 172 | 146.53, 32.718, 51.837 | 146.54, 32.708, 52.000 |
| wake_vin_late | ss_cold | 302 | 168 | 140.88, 39.370, 39.098 | 140.88, 39.369, 39.091 |
| wake_vin_late | ff_hot | 339 | 179 | 147.79, 28.460, 46.794 | 147.75, 28.501, 47.046 |
| model | tt | 308 | 150 | 36.757, 1.2468 | 36.759, 1.2395 |
| model | ss_cold | 280 | 161 | 35.872, 1.2901 | 35.875, 1.2799 |
| model | ff_hot | 318 | 160 | 42.332, 7.6907 | 42.262, 7.5397 |

The three benches took 5642 CPU-s at the three corners before and 3230 CPU-s after. Over every case of the wake bench the wake-up time and READY margin move by at most 0.12 us and the peak VIN current by at most 0.02 mA. The capless cases give the same figures as before. The largest moves are at ff_hot at 1 mA, where VOUT still rises by about 0.01 mV/us at 120 us, so the earlier window's mean is 0.1 mV higher and VOUT enters the 1% band from above 0.08 to 0.12 us sooner, as in the earlier trial with a 100 us stop of the model bench. The VIN-late peak current moves by up to 0.25 mA (0.5%, ff_hot), which comes from the tolerances, because the peak lies at the VIN ramp, long before READY. Within these runs, every wake-up time and READY margin stays within 0.15 us of its old value, every peak current within 0.3 mA, and the model's error within 0.2 percentage points.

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
