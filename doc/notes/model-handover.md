# Model wake-up: crossover at no load, and the missing handover

The real-number model (rtl/hazwake_ldo_model.sv) settles onto the load line with a first-order loop, i_pass = i_out + C_OUT 2 pi f_c (v_target - vout), clamped by the current limit and by dropout. Two faults of the first cuts showed in the model bench (`signoff sim signoff/hazwake_ldo.toml model --corner C`).

## Crossover taken at the output current

The first cut took f_c at the output current. At the start of a wake-up that is the divider's 9 uA, where the crossover is 1.9 kHz at tt, so the loop asked for only C_OUT 2 pi 1.9 kHz 1.2 V = 14 mA and the ramp started below the inrush level. The model's wake-up at tt came out at 38.0 us against 36.8 us from the transistors. In the macro the sense device sets the amplifier's bias from the pass current, so f_c now follows the pass current, and a rising current takes the gate pole of the current it heads for. The gate pole sits where the phase margin of the loop run at that load puts it (tan(90 deg - PM) / 2 pi f_c).

## No handover

With the crossover fixed, tt and ss_cold agreed within 1.3 %, but ff_hot read 36.4 us against 42.2 us (13.7 %). At ff_hot the transistors' output overshoots by 14.8 mV after the ramp, beyond the 12 mV of the 1 % band, and needs 3 us to come back. During the ramp the error amplifier is driven out of control by the limit, and it takes time to recover once VOUT passes its target. The small-signal loop cannot show this, because its phase margins (69 to 88 deg) place the gate pole far out.

The model now holds the pass at the limit until VOUT passes its target, and then lets the pass current decay from the limit with a time constant TAU_HANDOVER. The model bench takes that constant from a block run (benches/model/enable.sp) that holds VOUT at 0.6 V at the inrush level and then lets it go with 1.2 kOhm on the output. The overshoot of that run gives the constant through tau (i_limit - i_out - i_out ln(i_limit / i_out)) / C_OUT, which is the overshoot of the model's decay with the output current i_out drawn meanwhile (measure::handover).

The overshoot depends on how long the amplifier was held out of control. Letting VOUT go from 1.0 V gave 13.7 mV at ff_hot and an agreement of 8.1 %, and from 1.1 V 12.8 mV and 9.8 %, against the 14.8 mV of the whole wake-up. From 0.6 V the run gives 14.6 mV, and the constant reads 0.42 us at tt, 0.32 us at ss_cold and 0.52 us at ff_hot. In the clean-clone CI run the model's wake-up then agreed within 1.25 %, 1.27 % and 7.25 % at tt, ss_cold and ff_hot. At ff_hot the model still comes back into the band faster than the transistors, which keep about 1 mA in the pass while the output falls.
