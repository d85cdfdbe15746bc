# Capless load steps to and from no load

The release bench (benches/release.sp, bench release) runs two cases with CAPLESS high and 100 pF through 1 Ohm, each from an operating point in regulation with the ramp from 1 us to 2 us: the load-on case (no load to 20 mA) and then the release (20 mA to no load). scripts/post_release.tcl takes each case's level as the mean of VOUT over the 0.5 us before its ramp. The load-on case gives the undershoot below its level (capless_load_on, at most 100 mV) and the no-load level of the corner. The release gives its overshoot above its own level (capless_release, at most 100 mV) and the time from the end of the ramp to the last entry into the band of 1% around the no-load level (capless_release_settle, at most 10 us). VOUT outside that band at the end of the run prints `release_settle_us = failed`, which the row cannot pass. Both cases write the load current, and the script fails when the load-on case's load does not rise by 10 mA or the release's does not fall by as much, so cases given in the wrong order cannot measure the wrong edge.

## Figures

From the clean-clone CI run at commit 71bb43d (schematic with the extracted pass array, without the setpoint window):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| load-on undershoot (mV) | 114.9 | 87.9 | 146.6 |
| release overshoot (mV) | 334.5 | 292.3 | 380.4 |
| VOUT 20 us after the release (V) | 1.522 | 1.483 | 1.567 |

The release never comes back into its band, so release_settle_us prints failed at every corner. The figures of the window's attempts are in the note on the capless window; its last form gave a load-on undershoot of 102.7 mV and a release overshoot of 212.0 mV at tt, with VOUT back to 1.208 V 2 us after the ramp and up again near the upper threshold (1.229 V) for the rest of the run.
