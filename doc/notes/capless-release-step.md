# Capless wake-up: the release steps VOUT out of its band

The capless wake-up at tt (`signoff sim signoff/hazwake_ldo.toml wake --corner tt --at capless=1 --at cout=100p`, schematic, sequencer event view, 1.2 kOhm load) misses capless_wake_up with 17.68 us against 10 us. EN to READY is 18.25 us, which meets capless_ready_time, and READY still comes 0.57 us after VOUT.

## Cause

VOUT is in its 1 % band about 5 us after EN. The same run with the clock held, so that the limit is never released, gives 5.08 us. At the release, 17.25 us after EN, the wake bleed of hazwake_dis (about 1 mA) is switched off together with the inrush limit. On 100 pF this is a 1 mA load step, and VOUT rises from 1.198 V to 1.249 V and is back inside the band 0.43 us later, which is the 17.68 us that the row reads. The 1 uF mode does not show it, because its release comes before VOUT has settled.

With no load (rload=1e9) the step is the whole load. VOUT rises from 1.199 V to 1.42 V and is still at 1.416 V at the end of the 40 us run, so the bench reports that VOUT has not settled. READY rises 18.25 us after EN all the same, because pgood watches only the low side.

## Fix

hazwake_dis now has a third switch in the bleed path, gated by cl_hvb, so the capless mode has no bleed and its release changes no load. The switch is twice the width of the other two, which keeps the 1 uF bleed near its current. In the capless wake bench at tt (`signoff sim signoff/hazwake_ldo.toml wake --corner tt --at capless=1 --at cout=100p --at rload=1.2k,1e9 --at ten=2.25u --at clock=1`, schematic, sequencer event view, 40 us) VOUT is in its band 6.13 us after EN at 1.2 kOhm and 4.04 us at no load, with peaks of 1.2002 V and 1.2113 V, and READY comes 18.25 us after EN in both.

The 1.42 V at no load shows why the step stayed. At no load the pass carries only the divider's 9 uA, so the driver diode that sets GATE runs at about 50 nA. Cm ties GATE to VOUT, so VOUT can fall only as fast as that diode recharges Cm, with a time constant of tens of microseconds, and the amplifier, with EAO at the rail, has no way to pull GATE up faster. The capless mode therefore must not see a sudden drop of its load current from the macro itself.
