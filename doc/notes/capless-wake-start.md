# Capless wake-up jumps at EN and steps at the release

The capless wake bench (benches/wake.sp with capless=1 and cout=100p, 1 mA, event view, 40 us) was run at tt, ss_cold and ff_hot on the first cut of hazwake_comp, and once at tt for 160 us so that the release and READY fall inside the run.

| Corner | Wake-up (us) | Highest VOUT (V) | Peak VIN current (mA) | Settled VOUT (V) |
|---|---|---|---|---|
| tt | 5.08 | 1.2003 | 9.70 | 1.2002 |
| ss_cold | 7.39 | 1.2146 | 16.84 | 1.1992 |
| ff_hot | 4.53 | 2.5492 | 83.90 | 1.2014 |

READY did not rise inside 40 us at any corner, because the sequencer still releases after its 72-clock count. In the 160 us run at tt the release comes at 75.5 us and READY at 76.5 us (74.25 us after EN), 0.37 us after VOUT re-entered its 1% band.

## VOUT jumps at EN

Within 20 ns of EN, VOUT rises to 2.53 V at ff_hot (VIN 3.3 V) and to 1.04 V at tt, and the VIN current peaks at 84 mA at ff_hot. At ss_cold it rises only to 51 mV. GATE falls from VIN to 2.61 V at ff_hot in the same 20 ns, before the bias and the amplifier have started.

The cause is the charge on Cm. While EN is low the strap shifter's input (CAPLESS AND EN) is low, so hazwake_comp is in its 1 uF state: xtie holds node m at GATE, which sits at VIN, and Cm holds no charge. At EN the series switch closes and m is pulled from VIN to the discharged VOUT through Rm. Cm carries that step onto GATE, so the pass turns on hard until the 100 pF and the divider have taken the charge. At 1.8 V the step is small enough that VOUT falls back to 0.40 V as the bias starts and then rings for about 0.5 us (0.40 to 1.10 V, 4.2 to 4.7 us) before the loop takes over.

The fix belongs in hazwake_comp and its strap. Cm must hold the off state's voltage (GATE at VIN, VOUT at ground) before the switch closes. Either node m goes to VOUT while EN is low in the capless mode, or the switch closes only after m has been pulled to ground by a small device. The capless_wake_peak and capless_input_current rows fail at ff_hot until then.

## VOUT steps at the release

At the release (75.5 us at tt) the wake bleed of about 1 mA is switched off in a few nanoseconds, and VOUT rises by 51 mV to 1.251 V before the loop pulls it back within about 0.5 us. The step leaves the 1% band, so the wake-up time is counted from the release. Once the sequencer's capless counts release at about 16 clocks after EN, this will put capless_wake_up near 16 us against 10 us. The bleed must be switched off more slowly in the capless mode, or the loop must hold the step inside 12 mV.

## Slow tail

After the start, VOUT creeps toward its final value with a time constant of tens of microseconds (1.188 V at 7.5 us, 1.1996 V at 26 us and 1.2005 V at 60 us at tt). It stays inside the 1% band, so the wake-up time holds, but the settled VOUT of a 40 us run reads about 0.3 mV under the final value.
