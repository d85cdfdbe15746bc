# Model capless mode: a resistive load on 100 pF left unregulated

The logic bench runs the sequencer around the real-number model with the model's C_OUT at 100 pF for the capless frames. With the 1 uF mode's equations alone the model never woke up. After 160 us at 1 mA the output stood at 4 mV, pgood never rose, and release and READY stayed low.

## Cause

The model regulates with i_pass = i_out + C_OUT 2 pi f_c (v_target - vout) behind the gate pole that the phase margin places beyond the crossover. The regulation term scales with C_OUT, which is right when the output capacitor is the dominant pole. At 100 pF the term is 10^4 times smaller (1.4 uA at the start of a wake-up), while the gate pole stays at about 25 us and the load (1.2 kOhm with the inrush bleed, a 48 ns time constant on 100 pF) takes every step of the pass current at once. The pass current crept up by about 1.4 uA every 25 us, so the output would have needed tens of milliseconds.

## Fix

The model has a CAPLESS parameter. With it set, the dominant pole is taken to be inside the loop. VOUT settles on the load line at the crossover of the present pass current, and the pass supplies the load plus the charge of C_OUT for that step, clamped by the current limit and dropout as before. The gate pole and the handover are left out in that mode. The 1 uF mode is unchanged.

With the 1 uF mode's crossovers (the capless loop runs are not measured yet) the model wakes 100 pF at 1 mA in about 10 us. The capless frames of the logic bench then gave release 17.25 us and READY 18.25 us after EN, every check met, and the planted READY fault was caught in the capless overload frame as well as in the 1 uF one.
