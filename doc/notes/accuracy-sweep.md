# Accuracy bench: lost extremes and stopped sweeps

The first accuracy bench printed no vout_min_v or vout_max_v. Its running minimum and maximum were vectors made after the operating point, and each dc sweep opens a plot of its own, from which those vectors are not seen. The extremes are now kept in control variables (set), which every plot sees.

To save time the sweeps were then run with KLU and 0.1 V steps of VIN. In the sign-off run, 40 of 90 mismatch samples stopped in a line sweep near VIN 2.2 V, where ngspice fell back to a new operating point that failed ("timestep too small"). One of them (tt, sample 1) was run again: with KLU and 0.05 V steps it still stopped at 2.2 V, without KLU it ran through. The bench now sweeps VIN in 0.05 V steps without KLU, with itl2=200, and sweeps the line at 0 and 20 mA only. In the CI run after the change, 25 of 90 samples still stopped, at VIN 2.2 V to 2.5 V, and the rows stay open. The 65 samples that ran lie between 1.1856 V and 1.2174 V.

The powerdown bench had a similar start-up failure: an initial condition of 1.2 V on VOUT itself, against the closed discharge switch, stopped the first time step. The initial condition now sits on the capacitor's own nodes.
