# Capless window

With CAPLESS high the pass gate is tied to VOUT through Cm, and the only pull-up of GATE in the main loop is the driver's diode load at the pass current over 200. At light load that is tens of nanoamperes, so a VIN step, a release of the load or a wake-up at no load carries VOUT up with GATE and nothing brings it back for tens of microseconds. hazwake_win watches FB against VREF with two comparators and acts on GATE only outside a window around the setpoint.

| Part | Device | Action |
|---|---|---|
| Upper comparator | PMOS pair, seven fingers on FB against six on VREF | fires about 30 mV over the setpoint (VOUT) |
| Lower comparator | PMOS pair, four fingers on FB against five on VREF | fires about 50 mV under the setpoint (VOUT) |
| Boost | xboost in hazwake_drv, 100 diode-load fingers, gate 90 mV under GATE | GATE pulled up while the upper comparator fires |
| VOUT sink | 100 uA in hazwake_win | takes the charge that GATE's rise pushes through Cm while the boost fires |
| Pull-down | xpd in hazwake_drv, 300 uA from the window's 1 uA bias, above the limit's device | GATE pulled down while the lower comparator fires, only after the release |
| Light-load enable | replica of the pass on GATE against 1 uA | both actions only below a pass current of about 0.5 mA |

Both comparators are cut at their NMOS sources outside the capless mode, and their outputs are held high there, so the 1 uF mode sees none of it. The operating point of every bench that starts in regulation holds the upper comparator's output and PULL low (benches/regulating.sp), because with the window free, gmin and source stepping failed with CAPLESS high.

## Attempts

Each attempt is a copy of the line and release decks at tt (schematic with the extracted pass array, 100 pF), 6 us runs unless given.

| Attempt | Change | Result | Cause |
|---|---|---|---|
| A1 | fixed 300 uA pull-down, boost a diode 100 times the load | no-load line step +865 mV; at 1 mA VOUT cycles between 1.12 V and 1.70 V, the run takes over 16 minutes | the boost lifts GATE, and Cm carries the rise of GATE into VOUT, which the pass cannot sink |
| A2 | boost through a series switch only, no sink | +862 mV at no load | as A1: a rise dV of GATE lifts VOUT by dV Cm/(Cm + C_L) |
| A3 | boost gate shifted 100 mV under GATE, 200 uA sink on VOUT while the boost fires | no load +80.8/-47.4 mV (40 firings), 1 mA +222/-148 mV (84 firings); the 20 mA case stopped making progress after 1200 s | at 20 mA the pass's gm is about 0.13 S, so any move of GATE within a comparator delay (about 50 ns) throws VOUT across the whole window |
| V1 | A3 with a 100 uA sink and a wider lower threshold | no load +58.3 mV, 1 mA +205/-142 mV with 80 firings | as A3 |
| A4 | A3 with the window held off above about 0.5 mA of pass current | no load +58.3/-0 mV (5 firings), 20 mA +40.5/-42.9 mV (no firing), 1 mA +1389 mV | the 1 mA case leaves the window off, because the pass surges above the light-load threshold; the load-on step undershoots 225 mV, because the pull-down was a tenfold copy of the amplifier device whose gate loaded EAO by about 1 pF |
| A5 | A4 with the pull-down a fixed 300 uA from the window's bias | load-on undershoot 109.0 mV (one firing), release overshoot 220.7 mV, VOUT 1.2288 V 20 us after the release, which fails the 1% band | the window stays off until the pass falls under 0.5 mA, and VOUT stops just under the upper threshold, outside the band |

capless_line at 1 mA stays out of reach with the window. A comparator delay near 50 ns against the 10 ns that the pass's gm at 1 mA allows either leaves the window off (A4) or makes it cycle (A3, V1). The plan's next step, a buffer between the driver and the pass gate with Cm moved to EAO, changes the capless loop and its compensation and was not attempted.
