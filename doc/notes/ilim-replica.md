# Inrush replica off by a factor of 2.6

The inrush level is set by a diode-connected replica of the driver's source device that takes part of the reference current at V_CS. Sized by the W/L ratio alone (w=1u l=0.6u against w=80u l=0.5u), the core wake-up bench at tt gave 11 mA instead of about 34 mA. The narrow replica has a higher threshold than the wide fingers of the driver, and the driver's source device runs with a small VDS under the amplifying device. A W/L ratio says little across such different shapes.

The replica length was set by simulation (w=1u l=3u), and the reference was raised to 2 uA, so the sense loop alone would hold 48 mA and the replica's share brings the inrush level to 36 mA at tt. The same sense mirror was first drawn with a 1 um mirror finger against 2 um diode fingers and read 20% low; both now use 2 um fingers. The inrush level still depends on the match between the replica and the driver across corners, which the limit bench must show at ss_cold and ff_hot.
