# Level shifter input leakage

The input inverter was first drawn with l=0.5u devices to cut leakage. At ff, 85 C the lv NMOS of w=0.3u, l=0.5u leaked 5.6 nA from VDD with IN low, the largest current of the block in power-down. In this model the off current of small lv NMOS rises with length (0.53 nA at l=0.13u, 5.6 nA at l=0.5u, 4.2 nA at l=2u) and hardly changes with width below 0.6 um. The NMOS is now at l=0.13u and the PMOS at l=0.35u, the least-leaking small PMOS, which brings the block to 0.63 nA at ff_hot with IN low.
