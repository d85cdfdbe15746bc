# Capless load steps to and from no load

The release bench (benches/release.sp, bench release) runs two cases with CAPLESS high and 100 pF through 1 Ohm, each from an operating point in regulation with the ramp from 1 us to 2 us: the load-on case (no load to 20 mA) and then the release (20 mA to no load). scripts/post_release.tcl takes each case's level as the mean of VOUT over the 0.5 us before its ramp. The load-on case gives the undershoot below its level (capless_load_on, at most 100 mV) and the no-load level of the corner. The release gives its overshoot above its own level (capless_release, at most 100 mV) and the time from the end of the ramp to the last entry into the band of 1% around the no-load level (capless_release_settle, at most 10 us). VOUT outside that band at the end of the run prints `release_settle_us = failed`, which the row cannot pass. Both cases write the load current, and the script fails when the load-on case's load does not rise by 10 mA or the release's does not fall by as much, so cases given in the wrong order cannot measure the wrong edge.

## Figures

@FIGURES@
