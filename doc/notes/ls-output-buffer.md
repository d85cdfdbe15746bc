# Level shifter started on at power-up in the whole macro

The powerup bench ramps VIN in 10 us with VDD and EN at 0 V. With the level shifters driving their loads straight from the latch, en_hv rose to 1.796 V at 11 us (tt) and VOUT reached 359 mV, where the limit is 12 mV. The block bench ls_powerup.sp had passed, because it loaded each output with about 30 fF alike.

## Cause

In the macro, en_hvb drives the gate of the 200u discharge switch, about 0.5 pF to ground, while en_hv drives PMOS gates whose sources are at VIN. During the ramp the switch gate held en_hvb down and the PMOS gates coupled en_hv up, so the latch settled with OUT high. The two 40 fF skew capacitors of the latch cannot outweigh loads ten times larger.

## Fix

The latch nodes now drive the pins through VIN-domain inverters (PMOS w=4u, NMOS w=2u, l=0.45u). Both latch nodes see one inverter input each, so the skew capacitors decide the power-up state again. In the same powerup run (tt, both supply orders) VOUT now peaks at 1.4 uV and en_hv at 96 mV. At tt the block bench gives 1.6 ns and 12.6 ns for the OUT edges and 1.7 ns and 21.9 ns for OUTB, and the power-up copies of ls_powerup.sp peak at 22 mV and 15 mV and end below 1 uV. The corner tables of the block note were taken before the inverters were added and have not been rerun.

With the inverters, forcing the OUT pin high no longer tests the latch, because the inverter pulls the pin back within a nanosecond. The held copy of ls_powerup.sp therefore starts the latch nodes in the wrong state as well. From there OUT returns below VIN/10 in 10.6 us at tt with VDD at 0 V, and ends below 1 uV.
