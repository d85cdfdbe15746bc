# Capless wake-up: the release steps VOUT out of its band

The capless wake-up at tt (`signoff sim signoff/hazwake_ldo.toml wake --corner tt --at capless=1 --at cout=100p`, schematic, sequencer event view, 1.2 kOhm load) misses capless_wake_up with 17.68 us against 10 us. EN to READY is 18.25 us, which meets capless_ready_time, and READY still comes 0.57 us after VOUT.

## Cause

VOUT is in its 1 % band about 5 us after EN. The same run with the clock held, so that the limit is never released, gives 5.08 us. At the release, 17.25 us after EN, the wake bleed of hazwake_dis (about 1 mA) is switched off together with the inrush limit. On 100 pF this is a 1 mA load step, and VOUT rises from 1.198 V to 1.249 V and is back inside the band 0.43 us later, which is the 17.68 us that the row reads. The 1 uF mode does not show it, because its release comes before VOUT has settled.

With no load (rload=1e9) the step is the whole load. VOUT rises from 1.199 V to 1.42 V and is still at 1.416 V at the end of the 40 us run, so the bench reports that VOUT has not settled. READY rises 18.25 us after EN all the same, because pgood watches only the low side.

## Fix

Open. The sequencer's count is set by the architecture, so the fix is on the analog side, for example a bleed that is off in the capless mode or one that is removed slowly enough for the capless loop to follow.
