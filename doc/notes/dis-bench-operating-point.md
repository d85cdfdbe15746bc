# Discharge testbench operating point

The discharge testbench starts with VOUT at 1.2 V and both level shifters enabled. At ss_cold its operating point failed (gmin and source stepping both gave up), and ngspice silently continued from a transient operating point that ignored the initial conditions. VOUT then started at 0.47 V and the discharge was timed from the wrong level. The testbench now starts the transient with uic and sets the output capacitor and the level shifter outputs by .ic, and the measurement reads VOUT just before EN falls and takes the time constant from that level.
