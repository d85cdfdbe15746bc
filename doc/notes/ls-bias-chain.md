# Level shifter bias chain

The bias that pulls OUTB towards VIN while VDD is absent must stay under 50 nA in normal use (IN high, VIN 3.3 V, VDD 1.08 V) and still beat the leakage of the OUTB pull-down with VDD at 0 V.

The first chain was eight, then ten, hv PMOS of l=40u in series with their gates at VDD, from VIN to OUTB. It failed in two ways. A length of 40 um lies outside the range of the model (0.45 to 10 um). With ten or more devices in series, every transient with a VIN ramp stopped with "timestep too small" at ff, -40 C, near VIN of 0.8 V. A chain of forty l=10u devices failed the same way, while chains of up to four devices ran. A chain with its gates at ground instead of VDD would need about 700 um of length to stay under 50 nA, because its current grows with the full VIN.

The fix puts a diode-connected unit (w=0.3u, l=10u) on top of four l=10u devices gated by VDD. The diode drop takes most of the gate drive away at high VIN. The chain draws 10 to 27 nA at VIN 3.3 V with IN high, and nothing with IN low. Without VDD it still supplies 56 pA at ss, -40 C, VIN 1.6 V, where the pull-down leaks about a femtoampere, and OUT then returns low from a forced high state in 0.9 ms.
