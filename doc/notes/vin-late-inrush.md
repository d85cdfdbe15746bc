# VIN arriving after the count peaks at 73 mA

In the wake case with VIN 100 us after EN (benches/cases/wake_vin_late.sp, tt, 1 mA), the sequencer counts on VDD while VIN is still absent and releases the limit to its normal level at 75.5 us. When VIN then ramps from 102 us to 112 us, the macro charges the output at the normal level. The VIN current overshoots to 73.2 mA at 111 us, with VIN near 1.77 V, before the limit loop settles it near 50 mA. The wake-up input current must stay under 60 mA. VOUT is within 1% at 130 us after EN and READY follows 40.2 us later, so READY is not early.

## Cause

The release depends on the count alone, which runs whether or not VIN is there. While VIN ramps, the limit's references and V_CS are starting up with it, so the limit loop acts late at the higher level.

## Fix

Not built. The release flop can wait for pgood_stable as well as the count, so that a late VIN wakes at the inrush level and the normal level follows once VOUT has passed 1.08 V. That changes the sequencer and its netlist, and every wake run has to be repeated after it.
