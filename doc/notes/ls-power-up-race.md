# Level shifter power-up race

With VDD at 0 V both pull-down gates of hazwake_ls sit at ground, so while VIN ramps the latch state is decided only by the race between the two cross-coupled PMOS. In the first cut the two PMOS were equal and nothing skewed the race. With a 100 us VIN ramp at tt, OUT followed VIN up to 1.26 V while OUTB stayed at 0.44 V, and ngspice then stopped with "timestep too small". In the top this would raise en_hv with EN low and start the regulator for tens of microseconds.

The fix skews the race towards OUT low. The OUTB pull-up (xpub) is twice the width of the OUT pull-up (xpu), a cap_cmim of about 40 fF couples OUTB to VIN, and another holds OUT to ground. OUT now peaks at 9 to 59 mV during 100 us and 5 ms ramps at every corner and crossing that was run.

A keeper on OUTB gated by OUT, the mirror image of the keeper on OUT, was left out on purpose. With VDD at 0 V it holds OUTB low whenever OUT is high, so OUT high becomes a second stable state. OUTB has a weak bias towards VIN instead (see the note on the bias chain).
