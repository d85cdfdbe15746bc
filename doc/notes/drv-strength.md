# Driver too weak for the normal limit

The first driver had an amplifying device of w=24u l=0.5u over a source device of w=40u l=1u. In the core wake-up bench at tt (benches/blocks/core_wake.sp), the normal level settled at 37 mA with V_CS at 1.04 V instead of the 48 mA that the reference sets, and the inrush level at 12.5 mA. The cause is EAO, which cannot rise above about 1.0 V at VIN 1.8 V because it is bounded by the tail node (VREF plus the input VSG). At that gate voltage the stack could not sink the 240 uA that 48 mA needs at the 1:200 mirror, so the driver and not the limit set the current.

Both driver devices were widened to w=80u l=0.5u, so the stack carries 250 uA with EAO below 0.9 V. The normal level then came out at 39 mA and, after the sense mirror was given matched finger widths, at the level the reference sets.
