.subckt hazwake_ls IN VDD VIN GND OUT OUTB

* input inverter
* w=0.3u l=0.35u, the least off-state leakage among small lv pmos at ff, 85 c
xinvp inb IN VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* l=0.13u, because longer lv nmos leak more at ff, 85 c in this model
xinvn inb IN GND GND sg13_lv_nmos w=0.3u l=0.13u

* pull-downs
* w=2u wins against xpub with 1.08 v of gate drive at vin 3.3 v, ss, -40 c
xpdb qb IN GND GND sg13_hv_nmos w=2u l=0.45u ng=2
* same as xpdb, against the weaker xpu
xpd q inb GND GND sg13_hv_nmos w=2u l=0.45u ng=2

* cross-coupled loads
* l=3u so the pull-downs win, w=1u flips the latch within 60 ns against its own loads
xpub qb q VIN VIN sg13_hv_pmos w=1u l=3u
* half of xpub, so qb wins the race while vin ramps without vdd
xpu q qb VIN VIN sg13_hv_pmos w=0.5u l=3u

* keeper
* small, it only holds q low against leakage while vdd is absent
xkeep q qb GND GND sg13_hv_nmos w=0.5u l=1u

* qb bias without VDD
* A single device, so the bias has no inner node. A chain of a diode and four
* devices under 50 nA left its inner nodes to picoamperes below VIN of about
* VDD plus three thresholds, and dc sweeps of the macro stopped there.
* l=10u, the longest in the model range; about 0.2 uA with IN high at VIN 3.3 V
xbias qb VDD VIN VIN sg13_hv_pmos w=0.3u l=10u

* power-up skew
* about 40 ff, pulls qb up with a fast vin ramp against about 20 ff of load on q
xcup qb VIN cap_cmim w=5u l=5u
* about 40 ff, holds q near ground during the same ramp
xcdown q GND cap_cmim w=5u l=5u

* wire loads
* local routes of the inverter and the latch
cw_inb inb GND 2f
cw_qb qb GND 3f
cw_q q GND 3f

* output inverters
* The pins drive up to 0.5 pf of switch gates, the 200u discharge switch on
* OUTB among them. Loaded straight on the latch, that gate held OUTB down
* while VIN ramped and the latch started on; the inverters keep the latch
* nodes loaded alike, so the skew caps above decide the power-up state.
* w=4u pulls OUTB up through 0.5 pf in about 20 ns at vin 1.6 v, ss, -40 c
xoutbp OUTB q VIN VIN sg13_hv_pmos w=4u l=0.45u ng=2
* w=2u, half of the pmos for equal edges
xoutbn OUTB q GND GND sg13_hv_nmos w=2u l=0.45u ng=2
* as xoutbp
xoutp OUT qb VIN VIN sg13_hv_pmos w=4u l=0.45u ng=2
* as xoutbn
xoutn OUT qb GND GND sg13_hv_nmos w=2u l=0.45u ng=2
cw_pout OUT GND 3f
cw_poutb OUTB GND 3f

.ends hazwake_ls
