# Inrush replica off by a factor of 2.6

The inrush level is set by a diode-connected replica of the driver's source device that takes part of the reference current at V_CS. Sized by the W/L ratio alone (w=1u l=0.6u against w=80u l=0.5u), the core wake-up bench at tt gave 11 mA instead of about 34 mA. The narrow replica has a higher threshold than the wide fingers of the driver, and the driver's source device runs with a small VDS under the amplifying device. A W/L ratio says little across such different shapes.

The replica length was set by simulation (w=1u l=3u), and the reference was raised to 2 uA, so the sense loop alone would hold 48 mA and the replica's share brings the inrush level to 36 mA at tt. The same sense mirror was first drawn with a 1 um mirror finger against 2 um diode fingers and read 20% low; both now use 2 um fingers. The inrush level still depends on the match between the replica and the driver across corners, which the limit bench must show at ss_cold and ff_hot.

## Mirror area for mismatch

With one mirror finger of 2u/1u against the sense diode (1:100), the inrush level at tt had a mean less 3 sigma of 28.7 mA over 10 samples, and the design review estimated 17% at 3 sigma from that finger alone (case E2). The sense diode is now 100 fingers of 2u/4u and the mirror four of the same fingers (1:25, 32 um2), the reference 16 bias units (8 uA, 320 um2), and the replica four fingers of 2u/6u (48 um2), which keeps its share of the larger reference. The limit loop's crossover rose from about 1.1 MHz to 4 MHz with 74 to 104 degrees of margin. Over 10 samples at each corner (`signoff sim signoff/hazwake_ldo.toml limit`), the inrush level lies between 32.3 mA and 38.7 mA at tt and between 32.9 mA and 39.9 mA at ss_cold and ff_hot, mean less and plus 3 sigma, and the normal level is 49.5 mA to 57.0 mA.

A mirror of 2u/1u fingers left beside 2u/4u diode fingers copies about four times the sense current and brings the inrush level to 12 mA. That slip is the planted fault ilim_mirror_length.
