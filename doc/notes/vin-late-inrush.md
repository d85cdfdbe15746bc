# VIN arriving after the count peaks at 73 mA

In the wake case with VIN 100 us after EN (the VIN-late bench, tt, 1 mA), the sequencer counts on VDD while VIN is still absent and releases the limit to its normal level at 75.5 us. When VIN then ramps from 102 us to 112 us, the macro charges the output at the normal level. The VIN current overshoots to 73.2 mA at 111 us, with VIN near 1.77 V, before the limit loop settles it near 50 mA. The wake-up input current must stay under 60 mA. VOUT is within 1% at 130 us after EN and READY follows 40.2 us later, so READY is not early.

## Cause

The release depends on the count alone, which runs whether or not VIN is there. While VIN ramps, the limit's references and V_CS are starting up with it, so the limit loop acts late at the higher level.

## Fix

The release flop now waits for pgood_stable as well as the count, and pgood_stable is one synchronised sample of pgood. pgood can read high briefly while the VIN-domain bias starts, so a VIN that steps up after the count can have that pulse sampled and release the limit with VOUT near 0 V. VIN must therefore be within its range before EN rises. The bench benches/wake_vin_late.sp ramps VIN over 10 us and runs on the event view at every corner, with rows of the project's own on its peak VIN current and READY margin. In the CI sign-off run the peak is 52.5 mA at tt, 39.1 mA at ss_cold and 47.1 mA at ff_hot, against 60 mA, and READY follows VOUT by 28.5 us or more. These figures hold for that 10 us rise only. The peak at tt lies above the inrush level of about 35 mA because the limit's references and V_CS start up with VIN itself while the driver is already enabled.
