# Capless window

With CAPLESS high the pass gate is tied to VOUT through Cm, and the only pull-up of GATE in the main loop is the driver's diode load at the pass current over 200. At light load that is tens of nanoamperes, so a VIN step, a release of the load or a wake-up at no load carries VOUT up with GATE and nothing brings it back for tens of microseconds. The plan answers this with a window around the setpoint: two comparators of FB against VREF, a boost of the diode load above the window and a pull-down of GATE below it. A window of that kind was built in the kit's transistors (hazwake_win, with the boost and the pull-down in hazwake_drv) and tried in the attempts below. It is not in the design, because in its last form it kept the light-load loop cycling through the window after a small load step, and the capless loop and PSRR benches found no operating point with it in place. What stays is a minimum load of about 15 uA in the capless mode (hazwake_comp), which brought the capless wake-up at no load into its rows.

The window's last form, at commit 9a5cf95 with the pull-down of attempt A10:

| Part | Device | Action |
|---|---|---|
| Upper comparator | PMOS pair, seven fingers on FB against six on VREF | fires about 30 mV over the setpoint (VOUT) |
| Lower comparator | PMOS pair, four fingers on FB against five on VREF | fires about 50 mV under the setpoint (VOUT) |
| Boost | 30 diode-load fingers in hazwake_drv, gate 90 mV under GATE | GATE pulled up while the upper comparator fires |
| VOUT sink | 100 uA | takes the charge that GATE's rise pushes through Cm while the boost fires |
| Pull-down | 100 uA from the window's 1 uA bias, above the limit's device | GATE pulled down while the lower comparator fires, only after the release |
| Light-load enable | replica of the pass on GATE against 1 uA | both actions only below a pass current of about 0.5 mA |

Its block bench at tt (schematic) gave thresholds of +30.5 mV and -50.9 mV as VOUT, delays of 48.9 ns to fire and 46.2 ns to let go for the upper comparator and 112.6 ns and 33.3 ns for the lower one at 20 mV of overdrive at FB, a boost of 123 times the diode load with 100 uA drawn from GATE, a sink of 99.6 uA, a pull-down of 95.8 uA, a light-load threshold of 0.49 mA and 11.8 uA of supply.

## Attempts

Each attempt is a copy of the line and release decks at tt (schematic with the extracted pass array, 100 pF), 6 us runs unless given.

| Attempt | Change | Result | Cause |
|---|---|---|---|
| A1 | fixed 300 uA pull-down, boost a diode 100 times the load | no-load line step +865 mV; at 1 mA VOUT cycles between 1.12 V and 1.70 V, the run takes over 16 minutes | the boost lifts GATE, and Cm carries the rise of GATE into VOUT, which the pass cannot sink |
| A2 | boost through a series switch only, no sink | +862 mV at no load | as A1: a rise dV of GATE lifts VOUT by dV Cm/(Cm + C_L) |
| A3 | boost gate shifted 100 mV under GATE, 200 uA sink on VOUT while the boost fires | no load +80.8/-47.4 mV (40 firings), 1 mA +222/-148 mV (84 firings); the 20 mA case stopped making progress after 1200 s | at 20 mA the pass's gm is about 0.13 S, so any move of GATE within a comparator delay (about 50 ns) throws VOUT across the whole window |
| V1 | A3 with a 100 uA sink and a wider lower threshold | no load +58.3 mV, 1 mA +205/-142 mV with 80 firings | as A3 |
| A4 | A3 with the window held off above about 0.5 mA of pass current | no load +58.3/-0 mV (5 firings), 20 mA +40.5/-42.9 mV (no firing), 1 mA +1389 mV | the 1 mA case leaves the window off, because the pass surges above the light-load threshold; the load-on step undershoots 225 mV with the pull-down a tenfold copy of the amplifier device, whose gates add about 1 pF to EAO (A5's fixed pull-down gave 109.0 mV) |
| A5 | A4 with the pull-down a fixed 300 uA from the window's bias | load-on undershoot 109.0 mV (one firing), release overshoot 220.7 mV, VOUT 1.2288 V 20 us after the release, which fails the 1% band; in the line step at no load (20 us hold) VOUT cycles between 1.178 V and 1.252 V for the whole time VIN is high | the window stays off until the pass falls under 0.5 mA, and VOUT stops just under the upper threshold, outside the band; at no load each firing moves GATE so far within a comparator delay that VOUT crosses the whole window |
| A6 | A5 with a seventh VREF finger switched into the upper pair while it fires, so it lets go near VREF | the release bench's run does not start in regulation: the operating point has the upper comparator latched, since the no-load level (FB about 1 mV over VREF) lies inside its hysteresis, and VOUT cycles from 1.165 V to 1.25 V | a release near the setpoint leaves no room for the sink's and the boost's overshoot within a comparator delay |
| A7 | A5 with the light-load threshold at about 2 mA | load-on undershoot 172.9 mV, release overshoot 210.5 mV, no settling | the pull-down acts at higher pass currents, where it throws VOUT further |
| A8 | sizes swept below, then the boost cut to 30 units and a 15 uA minimum load | line step at no load +96.6/-39.5 mV without lasting cycles, load-on undershoot 101.4 mV, release overshoot 214.6 mV, VOUT 1.2246 V at the end of the release run; in the ringing bench's step of 100 uA at no load with 50 pF the boost and the pull-down take turns near 6 MHz for the whole run (VOUT 1.167 V to 1.27 V), and the ringing runs at no load did not end in 25 minutes | at 50 pF the 300 uA pull-down moves GATE by about 250 mV within a comparator delay, which throws VOUT past the upper threshold |
| A9 | A8 with the fixed 100 uA sink replaced by a mirror of the boost current (one boost finger into an NMOS mirror of 0.5 or 0.8) | line step at no load +406.9 and +287.5 mV; the ringing step at no load still cycles (0.5) | the boost current at the start of a VIN step is smaller than the charge that Cm carries, so a fixed sink is needed |
| A10 | A8 with the pull-down cut to 100 uA | line step at no load +51.9/-92.0 mV, load-on undershoot 102.7 mV, release overshoot 212.0 mV (the line and release benches at tt); the ringing steps at no load and 10 uA with 50 pF settle within 3 us, but with 200 pF at no load the boost and the pull-down take turns for the whole run (58 boost and 12 pull-down firings in 12 us, VOUT 1.170 V to 1.237 V) | the light-load loop's own ringing at 200 pF (the capless_ringing row) crosses the upper threshold, and each firing starts the next lobe |
| A11 | A10 with a lockout: each action held off for about 1.8 us after the other has fired (a 0.5 pF capacitor charged by 0.5 uA), and the upper pair at eight fingers against six | the step at no load with 200 pF settles (two boost firings), but the 10 uA step with 50 pF had not finished 13 us of transient in 30 minutes; with the boost also locked out after its own firing, the line step at no load rose to +1460 mV | the lockout stops the alternation but not the boost's cycling against the slow light-load loop |
| A12 | operating point of the capless loop and PSRR benches | with the window in place ngspice finds no operating point (gmin and source stepping fail, then the transient operating point stops with "timestep too small") at tt, with nodesets on the window's nodes from a converged transient, with 50 gmin and source steps and with itl1 at 2000; ngspice's transient operating point with a supply ramp ended with VOUT at 0.81 V, out of regulation, and with a 60 us run and a 10 us ramp it repeated its transient operating point for minutes and was stopped; the same decks converge with the upper comparator's output device cut or with the window removed | the transient benches hold the window's outputs off with .ic, which ngspice does not apply to an ac analysis's operating point; the upper comparator's chain with the boost is what the search cannot get through |

## Sweep of the window's sizes

Copies of the line deck at no load with a hold of 6 us and of both release decks, at tt on the schematic with the extracted pass array, with only the cells of hazwake_win and hazwake_drv changed. "Line" gives the largest rise and fall of VOUT from its level and the range of VOUT while VIN is high from 3 to 5 us after the edge, where a range wider than a few millivolts is a lasting cycle. The first row's line figures come from the line bench itself, with its hold of 20 us. "Release" gives the overshoot and the count of boost firings in 20 us.

| Boost (units) | Sink (uA) | Pull-down | Minimum load (uA) | Line (mV) | VOUT while VIN high (V) | Load-on (mV) | Release (mV, firings) |
|---|---|---|---|---|---|---|---|
| 100 | 100 | 300 uA | 0 | +117.1, -46.2 | 1.178 to 1.252 | 109.0 | 220.7, 35 |
| 100 | 100 | 30 uA | 0 | +64.7, -78.1 | 1.171 to 1.257 | 135.7 | 215.4, 71 |
| 100 | 100 | 100 uA | 0 | +94.0, -133.1 | 1.228 to 1.229 | 116.2 | 217.0, 50 |
| 100 | 100 | none | 0 | +75.4, -77.3 | 1.177 to 1.250 | 142.7 | 220.7, 35 |
| 100 | 100 | 300 uA | 30 | +130.9, -32.5 | 1.178 to 1.295 | 96.4 | 214.9, 91 |
| 100 | 100 | 30 uA | 30 | +68.1, -76.2 | 1.168 to 1.263 | 102.1 | 213.6, 94 |
| 100 | 100 | none | 15 | +79.2, -75.6 | 1.169 to 1.259 | 118.7 | 217.3, 76 |
| 100 | 100 | 12 times the amplifier device, by a mirror | 0 | +182.9, -61.3 | 1.177 to 1.386 | 126.9 | 215.9, 71 |
| 100 | 30 | none | 0 | +317.7, -135.7 | 1.228 to 1.236 | not run | 252.7, 27 |
| 100 | 0 | none | 0 | +520.9, -212.7 | 1.439 to 1.580 | not run | 276.2, 10 |
| 100 | 30 | 300 uA | 0 | +317.7, -88.3 | 1.228 to 1.236 | not run | 252.7, 27 |
| 30 | 100 | none | 0 | +116.6, -138.0 | 1.211 to 1.229 | 141.5 | 217.6, 33 |
| 30 | 100 | 300 uA | 0 | +114.3, -107.9 | 1.211 to 1.229 | 108.7 | 217.6, 33 |
| 30 | 100 | 100 uA | 0 | +110.3, -133.7 | 1.216 to 1.227 | 115.0 | 214.2, 32 |
| 50 | 100 | 100 uA | 0 | +93.7, -135.4 | 1.226 to 1.228 | 115.4 | 215.2, 31 |
| 30 | 100 | 600 uA | 0 | +121.5, -56.9 | 1.212 to 1.229 | 168.0 | 219.6, 34 |
| 30 | 100 | 300 uA | 15 | +96.6, -39.5 | 1.222 to 1.225 | 101.4 | 214.6, 19 |
| 30 | 0.8 of the boost current | 300 uA | 15 | +287.5, -98.7 | 1.228 to 1.230 | 101.4 | 239.7, 33 |
| 30 | 0.5 of the boost current | 300 uA | 15 | +406.9, -107.3 | 1.206 to 1.249 | 101.4 | 242.8, 29 |
| 30 | 100 | 30 uA | 15 | +71.5, -93.1 | 1.217 to 1.220 | not run | not run |
| 30 | 100 | none | 15 | +82.4, -96.1 | 1.222 to 1.225 | not run | not run |
| 30 | 100 | 100 uA | 15 | +51.9, -92.0 | 1.219 to 1.222 | see the release bench | see the release bench |

The ringing bench's step of 100 uA with 50 pF, cut to 3 us after the step, settles with a pull-down of none, 30 uA or 100 uA (VOUT within 2 mV of its final value over the last microsecond, at no load and at 10 uA) and cycles with 300 uA.

The boost of 100 units, with or without a pull-down, keeps the loop at no load cycling through the window once VIN has stepped, because the boost and the sink drag VOUT under the setpoint and the amplifier, slow at no load, overshoots back past the upper threshold. With 30 units the loop comes to rest, and of the pull-downs that let the ringing step settle, 100 uA gives the smallest line step. The minimum load raises the driver's current at no load about fivefold, which halves the fall of VOUT when VIN falls back and lowers the firings of the release. It adds 15 uA to the capless quiescent current. The release overshoot hardly moves with any of these sizes, because it builds up while the pass current is still above the light-load threshold.

## Outcome

The window is removed: hazwake_win, the boost and the pull-down in hazwake_drv, the window block bench and the hold bench with its row capless_window_firings, and the rest-current row capless_window_rest. A circuit that cycles after a 100 uA step at no load and whose loop cannot be checked at small signal is not a usable capless mode, while the capless mode without the window rings but comes to rest (capless_ringing). The 15 uA minimum load stays, because it is what brought the wake-up at no load into capless_wake_peak and capless_ready (see the note on the capless wake-up at no load), and it keeps capless_quiescent within 50 uA. capless_line, capless_release and capless_load_on stay pending with the best figures of these attempts, and the plan's next step, a buffer between the driver and the pass gate with Cm moved to EAO, was not attempted.

capless_line at 1 mA is out of reach with the window. A comparator delay near 50 ns against the 10 ns that the pass's gm at 1 mA allows either leaves the window off (A4) or makes it cycle (A3, V1). The plan's next step, a buffer between the driver and the pass gate with Cm moved to EAO, changes the capless loop and its compensation and was not attempted.

## Loop with the boost held on

The loop bench ran once outside CI at tt with 50 and 200 pF on a copy of commit 9a5cf95 in which BOOST_B is held low at every load in the capless mode (the boost NAND's inputs tied high) and the operating point's hold of up_fire is dropped. The transient operating point was not found at 100 uA ("timestep too small") nor at 20 mA (VOUT at -0.9 V), so those loads were left out and scripts/post_loop.tcl ran on no load, 10 uA and 1 mA:

| C_L | No load | 10 uA | 1 mA |
|---|---|---|---|
| 50 pF | -39.0 deg, 7.9 MHz | -29.8 deg, 8.2 MHz | 132.6 deg, 2.3 MHz |
| 200 pF | -58.3 deg (printed as 301.7), 5.4 MHz | -53.7 deg, 5.6 MHz | 131.9 deg, 2.4 MHz |

With the boost on, the gate node's conductance is that of 30 diode units at a 90 mV overdrive, and the light-load loop has no margin. The boost is only safe as a short action while the upper comparator fires, and the hold bench shows that it never fires at rest.

## The 1 uF mode and the capless loop

Nothing of the window or the minimum load acts with CAPLESS low. In the sign-off run at commit 69c0eb2 the 1 uF mode's lowest phase margin was 55.22 deg at tt (55.22 deg before the window) and its undershoot 8.8, 6.6 and 11.6 mV at tt, ss_cold and ff_hot, as before. The minimum load raised the capless loop's lowest margin over the nine loads and both capacitances from 54.3, 63.3 and 50.2 deg to 71.2, 65.3 and 63.0 deg at tt, ss_cold and ff_hot, because the gate node's conductance at no load grows with the driver's current.
