# Switched sequencer supply

hazwake_psw powers the sequencer from a switched rail, VDD_SEQ, so the synthesised flops draw no current while EN is low. A thick-oxide PMOS header connects VDD_SEQ to VDD while EN is high, and a 10 pF cap_cmim on VDD_SEQ carries the sequencer's clock edges. A supply detector and an RC reset hold raise en_seq, the sequencer's enable, about 100 ns after VDD_SEQ is up, and en_seq falls within about 1 ns of EN. Every output of the sequencer reaches a pin only through an always-on AND gate on VDD that is opened by en_seq, so the flops are cleared through their reset before release or READY can leave the block, whatever state they powered up in. The pgood input of the sequencer is gated in the same way, so that it is held at 0 V while the sequencer is unpowered.

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, GND | supply | | always-on logic supply and ground |
| EN | input | VDD | enable pin |
| PGOOD | input | VDD | pgood from the down shifter of hazwake_pgood |
| VDD_SEQ | output | switched | sequencer supply |
| EN_SEQ | output | VDD | sequencer enable, EN delayed on its rising edge until VDD_SEQ is up |
| PGOOD_SEQ | output | VDD | PGOOD, held low while EN_SEQ is low |
| REL_CORE, RDY_CORE | input | VDD_SEQ | release and ready from the sequencer's flops |
| RELEASE | output | VDD | isolated release, to the limit level shifter and REL_SEQ of hazwake_ldo_open |
| READY | output | VDD | isolated READY pin |

## Operation

When EN rises, the header turns on and charges VDD_SEQ in 27 to 106 ns over the corners. An inverter with VDD_SEQ at its input, a strong lv PMOS against a weak hv NMOS, trips once VDD_SEQ is within about one PMOS threshold of VDD (72 to 76% of VDD). Its output and EN open a series PMOS pull-up that charges the hold node through about 96 kOhm of rppd into about 1 pF, and a NAND of the hold node and EN followed by an inverter gives EN_SEQ. The pull-downs of the hold node act on the node itself, so it empties within nanoseconds when EN falls or VDD_SEQ drops, while it rises slowly. A short EN pulse therefore cannot leave the hold charged while VDD_SEQ is still low.

When EN falls, EN_SEQ falls through two gates, the AND gates force RELEASE, READY and PGOOD_SEQ low, the header turns off and a weak hv NMOS drains VDD_SEQ to half of VDD in 0.5 us (ff_hot) to 0.8 us (ss_cold) and to a tenth in 1.1 to 1.9 us. The drain is slower than the hold node, so the flops are reset by EN_SEQ low while their supply is still up. After EN has been low for one clock period, VDD_SEQ is below the detector's trip at ss_cold and ff_hot (0.44 V and 0.14 V), so the next rising EN runs the whole power-up again. These drain figures come from a copy of the block bench with added measures.

The sequencer's clock pin is not gated. A gate on the clock would add skew, and an edge cut short by EN_SEQ could advance the reset synchroniser by one stage.

## Sizing

The header (sg13_hv_pmos, w 20u, l 0.45u, ng 4) leaks 0.19 nA at ff, 85 C and 1.32 V and has about 1.3 kOhm on-resistance at ss, -40 C and 1.08 V. The clocked sequencer draws about 2 uA on average at ff_hot, and one clock edge takes about 0.7 pC, measured on the transistor view in a 12 us clocked run at ff_hot (the same run at ss_cold stopped at a clock edge with "timestep too small"). The block bench loads VDD_SEQ with 200 kOhm, about three times that mean, to give the drop a load that a held clock does not draw.

The always-on gates use the least-leaking small lv devices of the level shifter (PMOS w 0.3u, l 0.35u, NMOS w 0.3u, l 0.13u). Thick oxide is used where a gate sits at VDD in power-down on a long device, and where the off current would otherwise matter (detector NMOS, VDD_SEQ drain).

## Results

Block runs, `tclsh scripts/blockrun.tcl CORNER benches/blocks/psw.sp`, with the sequencer's transistor view, the clock held and PGOOD high throughout.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD_SEQ rise, 10 to 90% of VDD (ns) | 45.2 | 106.0 | 27.0 |
| EN to VDD_SEQ at 90% (ns) | 50.7 | 118.7 | 30.3 |
| EN_SEQ rising after VDD_SEQ at 90% (ns) | 74.4 | 101.1 | 57.0 |
| EN_SEQ falling after EN (ns) | 0.82 | 1.09 | 0.69 |
| detector trip, VDD_SEQ as a share of VDD (%) | 71.5 | 75.6 | 76.0 |
| header drop at the 200 kOhm load (mV) | 4.88 | 6.71 | 4.54 |
| VDD current with EN low, block and sequencer (nA) | 0.17 | 0.04 | 3.39 |
| VDD_SEQ at the end, 28 us after EN falls (mV) | 3.3 | 12.9 | 10.3 |
| RELEASE and READY peak (% of VDD) | 0.006 and 0.005 | 0.004 and 0.003 | 0.007 and 0.006 |

Runs of the whole macro with `signoff sim` on a copy of the sign-off configuration that lists hazwake_psw among its cells.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| powerdown | total, VIN and VDD current with EN low (nA) | 0.85, 0.62 and 0.24 | 0.48, 0.41 and 0.07 | 61.6, 57.1 and 4.5 |
| powerdown | VOUT after the discharge (mV) | 0.044 | 0.089 | 0.016 |
| powerup | VOUT peak, worse of both supply orders (mV) | 0.0014 | 0.0013 | 0.0040 |
| isolation | READY peak (% of VDD) | 0.0012 | 0.0011 | 0.00024 |
| isolation | lim_hv peak (% of VIN) | 0.000011 | 0.0000065 | 0.000016 |
| isolation | release and ready flop outputs before the gates (% of VDD) | 30 and 34 | 64 and 65 | 10 and 7 |
| quiescent | VIN current (uA) | 20.2 | | |

Power-down at ff_hot is within the plan's 120 nA, and the VIN share is within its 60 nA.

The isolation bench starts VDD_SEQ at 0 V with the slave latches of the release and ready flops set to 1 by initial conditions, raises EN at 1 us and runs for 5 us with the clock held. The flops' own outputs rise to about two thirds of VDD at ss_cold while VDD_SEQ comes up, before the reset clears them. With the AND gates opened by EN instead of en_seq (the fault of the design review's E1), the same bench gives a READY peak of 101% of VDD and a lim_hv peak of 100% of VIN at ss_cold, but only 0.0026% at tt, where the flop outputs stay below the gate's threshold. The bench therefore relies on its ss_cold run to show the fault. Without the initial conditions the flop outputs reach only 20 and 17% of VDD at ss_cold, and a wrong node name in them stops ngspice with an error, so a change of the flop's cell or name cannot pass unnoticed.

## Failures met

The VDD_SEQ drain was first an lv NMOS of w 0.3u, l 2u. Its gate is at VDD in power-down, and the thin-oxide gate leaked 3.6 nA at ff_hot, more than all the other devices of the block together. It is now an hv NMOS. In an operating point at ff_hot with EN and PGOOD low, the block with the unpowered sequencer draws 3.1 nA from VDD, of which the header's off current is 0.19 nA.

With the sequencer on VDD_SEQ, the powerup bench stopped at ss_cold with "timestep too small" at 7.95 us in the order with VDD first, while the same tree without hazwake_psw ran through. While VDD ramps without VIN, the pgood down shifter's output sits at about 0.14 V and moves with VDD, and it drove the D input of an unpowered flop, whose inner nodes were pulled below ground. Tying that input to ground in a copy let the bench run through, so PGOOD is now gated by EN_SEQ like the outputs. Both supply orders then run at every corner.

## Open points

The wake bench with the sequencer's transistor view was run once at tt through `signoff sim`. It stopped with "timestep too small" at the clock edge at 9.5 us, after EN, so it gave no figure. The same bench with the top netlist of before hazwake_psw, on the same tree otherwise, stopped at 29.5 us, so the clocked transistor view fails either way, as described in the note on the sequencer's timestep failure. The wake cases and a wake with EN low for one clock in the middle of the ramp were not run. Before EN rises, the clock reaches the gates of the unpowered cells, which no completed run has exercised at transistor level.
