# Phase margin at 20 mA set by the EAO pole

The first loop at tt (benches/blocks/core_loop.sp, main loop broken at VOUT) had 81 degrees at no load but 39.6 degrees at 20 mA with a crossover of 1.0 MHz. A look at each stage at crossover showed 79 degrees of lag in the error amplifier, whose output pole sat near 200 kHz: the amplifier had a gain near 200 into about 300 fF at EAO (driver gate, the input device's drain and the load's drain).

Doubling the tail to 8 uA and shrinking the input pair to w=40u l=1u moved 20 mA only to 42 degrees, and longer load devices made it worse (34 degrees), because a higher gain lowers the pole and raises the crossover together. The fix is a series RC from EAO to ground (1 Mohm of rppd and 8 pF of MIM, zero near 20 kHz). The mid-band gain falls while the dc gain, and with it the load regulation, stays. The margins at tt became 55 to 93 degrees over the nine loads, lowest at 100 uA, with the crossover at 64 kHz for 1 mA and 0.97 MHz for 20 mA.
