hazwake_win thresholds and delays, with the boost and the pull-down of hazwake_drv
.include ../../spice/hazwake_bias.spice
.include ../../spice/hazwake_div.spice
.include ../../spice/hazwake_drv.spice
.include ../../spice/hazwake_win.spice

* capless mode, enabled and released
vin vin 0 {vdd}
ibias 0 ibias 1u
ribias ibias 0 100meg
vref vref_s 0 0.4
rref vref_s vref 1k
ven en_hv 0 {vdd}
venb en_hvb 0 0
vcl cl_hv 0 {vdd}
vclb cl_hvb 0 0
vlim lim_hv 0 {vdd}
xbias ibias vin 0 en_hv en_hvb vbp hazwake_bias
vpar_vdd par_vdd 0 {vdd}

* thresholds: VOUT through the divider, 1 mV/us up to 1.26 V, down to 1.14 V and back
vout vout 0 pwl(0 1.2 5u 1.2 65u 1.26 185u 1.14 245u 1.2)
xdiv vout pg_a fb_a 0 hazwake_div
vin_a vin vin_a 0
xwin_a fb_a vref vbp vin_a 0 cl_hv cl_hvb lim_hv boost_b_a pull_a gate_a gb_a vout pd_bias_a hazwake_win
vgate_a gate_a 0 {vdd - 0.6}
xdrv_a vin gate_a 0 vin en_hv 0 boost_b_a pull_a gb_a pd_bias_a hazwake_drv

* delays: FB through the divider's 29 kohm, 20 mV over VREF and back, then 20 mV under
vfb fb_s 0 pwl(0 0.4 250u 0.4 250.001u 0.42 252u 0.42 252.001u 0.4 256u 0.4 256.001u 0.38 258u 0.38 258.001u 0.4)
rfb fb_s fb_b 29k
vout_b vout_b 0 1.2
xwin_b fb_b vref vbp vin 0 cl_hv cl_hvb lim_hv boost_b_b pull_b gate_b gb_b vout_b pd_bias_b hazwake_win
vgate_b gate_b 0 {vdd - 0.6}
veao_b eao_b 0 0.6
xdrv_b vin gate_b eao_b vin en_hv 0 boost_b_b pull_b gb_b pd_bias_b hazwake_drv

* diode ratio: 100 uA drawn from GATE with the boost on
vfb_c fb_c 0 0.43
vout_c vout_c 0 1.2
xwin_c fb_c vref vbp vin 0 cl_hv cl_hvb lim_hv boost_b_c pull_c gate_c gb_c vout_c pd_bias_c hazwake_win
igate_c gate_c 0 100u
xdrv_c vin gate_c 0 vin en_hv 0 boost_b_c pull_c gb_c pd_bias_c hazwake_drv

* light-load threshold: GATE ramps down from VIN, the replica's current where
* the window's enable turns, times the pass over the replica (480)
vfb_d fb_d 0 0.4
vout_d vout_d 0 1.2
xwin_d fb_d vref vbp vin 0 cl_hv cl_hvb lim_hv boost_b_d pull_d gate_d gb_d vout_d pd_bias_d hazwake_win
vgate_d gate_d 0 pwl(0 {vdd} 5u {vdd} 255u {vdd - 1.0})
xdrv_d vin gate_d 0 vin en_hv 0 boost_b_d pull_d gb_d pd_bias_d hazwake_drv

.control
set num_threads=1
save v(par_vdd) v(vout) v(fb_b) v(boost_b_a) v(pull_a) v(boost_b_b) v(pull_b) i(vin_a) i(vgate_b)
+ @n.xdrv_c.xboost.nsg13_hv_pmos[ids] @n.xdrv_c.xload.nsg13_hv_pmos[ids]
+ @n.xdrv_b.xpd.nsg13_hv_nmos[ids]
+ i(vout_c) v(gate_c) v(gb_c) v(xwin_d.light) @n.xwin_d.xlt_rep.nsg13_hv_pmos[ids]
tran 2n 260u 0 20n

* thresholds as VOUT, where each switch gate crosses VIN/2
let half = v(par_vdd)[0]/2
meas tran up_on_v find v(vout) when v(boost_b_a)=$&half fall=1
meas tran up_off_v find v(vout) when v(boost_b_a)=$&half rise=1
meas tran dn_on_v find v(vout) when v(pull_a)=$&half rise=1
meas tran dn_off_v find v(vout) when v(pull_a)=$&half fall=1
let upper_mv = (up_on_v - 1.2)*1e3
let lower_mv = (dn_on_v - 1.2)*1e3
let upper_hysteresis_mv = (up_on_v - up_off_v)*1e3
let lower_hysteresis_mv = (dn_off_v - dn_on_v)*1e3

* delays from the FB step to the switch gate at VIN/2
meas tran t_up find time when v(boost_b_b)=$&half fall=1
meas tran t_up_off find time when v(boost_b_b)=$&half rise=1
meas tran t_dn find time when v(pull_b)=$&half rise=1
meas tran t_dn_off find time when v(pull_b)=$&half fall=1
let up_delay_ns = (t_up - 250u)*1e9
let up_release_ns = (t_up_off - 252u)*1e9
let dn_delay_ns = (t_dn - 256u)*1e9
let dn_release_ns = (t_dn_off - 258u)*1e9

* boost over the diode load, and the pull-down's current with GATE at VIN less 0.6 V
meas tran boost_i find @n.xdrv_c.xboost.nsg13_hv_pmos[ids] at=240u
meas tran load_i find @n.xdrv_c.xload.nsg13_hv_pmos[ids] at=240u
let boost_ratio = boost_i/load_i
meas tran shift_v find v(gate_c) at=240u
meas tran gb_v find v(gb_c) at=240u
let gate_shift_mv = (shift_v - gb_v)*1e3
meas tran vs_i find i(vout_c) at=240u
let sink_ua = vs_i*1e6
meas tran pd_i find @n.xdrv_b.xpd.nsg13_hv_nmos[ids] at=257.9u
meas tran amp_i find at=257.9u
let pulldown_ua = pd_i*1e6

* light-load threshold as pass current
meas tran t_light when v(xwin_d.light)=$&half fall=1
meas tran rep_i find @n.xwin_d.xlt_rep.nsg13_hv_pmos[ids] at=$&t_light
let light_ma = abs(rep_i)*480*1e3

* supply of one window at rest
meas tran iwin avg i(vin_a) from=1u to=5u
let window_supply_ua = iwin*1e6

print upper_mv lower_mv upper_hysteresis_mv lower_hysteresis_mv up_on_v dn_on_v
print up_delay_ns up_release_ns dn_delay_ns dn_release_ns
print boost_ratio gate_shift_mv sink_ua pulldown_ua light_ma window_supply_ua
.endc
.end
