# Accuracy bench: stopped mismatch samples

The accuracy bench takes VOUT over line and load from one dc sweep of a step variable k, each point started from the last. VIN rises from 1.6 V to 3.3 V at no load, falls back at 1 mA and rises again at 20 mA, in 0.05 V steps, and the load changes between the legs in steps that grow with it (10 uA, 30 uA, 100 uA, 300 uA, 1 mA, then 2, 4, 7, 10, 14 and 20 mA). Every point must regulate, with the divider current that VOUT gives, and VIN must supply the load and the divider current plus a quiescent share under 0.5 mA. The sweep must reach its last point, so a stopped sample fails the run.

## Cause of the stopped samples

In the first landing 25 of 90 samples stopped in the bench's dc sweeps between VIN 2.2 V and 2.5 V, where ngspice fell back to a fresh operating point from the failed point and that failed too. The old bench and netlist were run again at tt with 30 samples: samples 7, 9, 11, 15, 23 and 27 stopped, at 1.6 V (sample 7, the start of a sweep) and at 2.15 V to 2.25 V. A fresh operating point at 2.4 V converged for every one of the 90 samples at the three corners. Fresh operating points of the six stopped samples at 2.15, 2.2 and 2.25 V failed in 6 of 18 cases, at points that differ from sample to sample, so a start from far away does not mend them.

The grid bench on the present netlist stopped in 42 of 90 samples, always on a leg where VIN rises, near 1.9 V, 2.2 V and 2.5 V. Those are the points where one more device of each level shifter's bias chain starts to conduct (a diode-connected PMOS and four PMOS of l=10u in series, gates at VDD). Below them the inner nodes of the chain are set by picoamperes, and Newton steps from the last point leave the chain in a state that no stepping recovers. With the chain taken out of a copy of the netlist, all 30 samples at tt ran through.

## Fix

The bias of each shifter's OUTB towards VIN is now a single hv PMOS (w=0.3u, l=10u, gate at VDD), which has no inner node. It conducts with IN high once VIN exceeds VDD by a threshold, 0.8 to 1.3 uA at VIN 3.3 V (block bench, three corners), against 10 to 27 nA for the chain. The quiescent row is set at VIN 1.8 V, where the device is off, and in power-down IN is low and OUTB is at VIN, so neither figure moves. Without VDD the single device pulls OUTB up harder than the chain did, and OUT returns from a forced high state in 0.04 to 0.12 us instead of up to 0.9 ms.

With the fix all 90 samples ran (`signoff sim signoff/hazwake_ldo.toml accuracy`): mean less 3 sigma 1.179 V and mean plus 3 sigma 1.226 V, both at ff_hot, against 1.152 V and 1.248 V.

## Other failures met

- ngspice's B-source pwl() carries its last slope on past the last point. The load of the first grid rose past 20 mA to over 50 mA on the last leg, the limit acted, and the sweep stopped near VIN 1.95 V at tt. VOUT and the divider current looked right, so the check of the VIN current was added, and each pwl() ends on a flat point.
- `.option itl2=200` made the first operating point at ss_cold fail every stepping method, where the default of 50 converged.
- A load step from 0 to 0.5 mA at VIN 3.3 V, ss_cold, stopped the sweep, because the pass leaves weak inversion in one step. Hence the growing load steps.
- With the transistor view of the sequencer, one operating point took 8 to 18 s (gmin stepping through the flops' latches) and at ss_cold some samples failed every stepping method after 4 minutes. The bench runs one analysis, so it uses the event view, whose pins are kit cells at transistor level. A sample now takes about 3 s.
