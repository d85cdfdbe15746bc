# Capless wake-up at no load

capless_wake_peak_no_load and capless_ready_no_load run the wake bench with CAPLESS high, no load (rload 1e9) and 50 and 200 pF through 1 Ohm. `signoff sim signoff/hazwake_ldo.toml wake --corner tt,ss_cold,ff_hot --at ten=2.25u --at clock=1 --at capless=1 --at cout=50p,200p --at rload=1e9` (schematic with the extracted pass array, sequencer event view, 40 us run) gives:

| Corner | C_L | Highest VOUT (V) | At (us after EN) | VOUT at READY (V) | VOUT at the end (V) | Span over the last 10 us (mV) | READY less VOUT within 1% (us) |
|---|---|---|---|---|---|---|---|
| tt | 50 pF | 1.2719 | 5.53 | 1.2167 | 1.1982 | 5.53 | not settled |
| tt | 200 pF | 1.2361 | 6.03 | 1.1919 | 1.2037 | 1.14 | not settled |
| ss_cold | 50 pF | 1.2025 | 37.75 | 1.1983 | 1.2025 | 0.51 | 9.92 |
| ss_cold | 200 pF | 1.2231 | 6.36 | 1.1956 | 1.2024 | 1.04 | not settled |
| ff_hot | 50 pF | 1.2859 | 4.51 | 1.2448 | 1.2246 | 9.05 | not settled |
| ff_hot | 200 pF | 1.2717 | 5.98 | 1.2422 | 1.2223 | 8.93 | not settled |

READY rises 18.25 us after EN in every case. capless_wake_peak_no_load (at most 1.26 V) fails at tt with 50 pF and at ff_hot with both capacitances. Where VOUT still moves by more than 1 mV over the last 10 us, the wake post script reports that it has not settled and gives no READY margin, so capless_ready_no_load is measured only at ss_cold with 50 pF. When READY rises, VOUT at ff_hot is still 1.6% over its value at the end of the run and falling, against the rule that READY never rises before VOUT is within 1%, and at tt with 50 pF it is 1.5% over.

The cause is that of the line step. VOUT overshoots at the end of the ramp, and at no load the pass carries only the divider's 9 uA, so the driver's diode load, which alone pulls GATE up against Cm, runs at about 50 nA and VOUT comes down over tens of microseconds.

## Minimum load

hazwake_comp now draws about 15 uA from VOUT in the capless mode (an rppd of about 80 kohm through an NMOS switch on cl_hv), so the pass carries about 25 uA at no load and the driver's diode about 120 nA. The window around the setpoint, which the plan gave this case, was removed (see the note on the capless window). With the minimum load and no window, the same runs at ff_hot give a highest VOUT of 1.2093 V with 50 pF and 1.2363 V with 200 pF, and READY 14.66 us and 10.19 us after VOUT is within 1% for good (`signoff sim signoff/hazwake_ldo.toml wake --corner ff_hot --at capless=1 --at cout=50p,200p --at rload=1e9` on the cells of commit 69c0eb2, where the minimum load sat in hazwake_dis behind a PMOS switch on cl_hvb; schematic with the extracted pass array). The same runs on a copy without the minimum load report that VOUT has not settled at the end of the run in both cases. That PMOS switch left the 1 uF quiescent bench without an operating point, so the minimum load moved to hazwake_comp. The clean-clone CI run at commit 71bb43d gives a highest VOUT of at most 1.2317 V and READY at least 9.06 us after VOUT is within 1 % at every corner with 50 and 200 pF. The minimum load raises the capless quiescent current by about 15 uA.
