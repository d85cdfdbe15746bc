.subckt hazwake_ls IN VDD VIN GND OUT OUTB

* input inverter
* w=0.3u l=0.35u, the least off-state leakage among small lv pmos at ff, 85 c
xinvp inb IN VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* l=0.13u, because longer lv nmos leak more at ff, 85 c in this model
xinvn inb IN GND GND sg13_lv_nmos w=0.3u l=0.13u

* pull-downs
* w=2u wins against xpub with 1.08 v of gate drive at vin 3.3 v, ss, -40 c
xpdb OUTB IN GND GND sg13_hv_nmos w=2u l=0.45u ng=2
* same as xpdb, against the weaker xpu
xpd OUT inb GND GND sg13_hv_nmos w=2u l=0.45u ng=2

* cross-coupled loads
* l=3u so the pull-downs win, w=1u charges the 0.5 pf discharge switch gate within 60 ns
xpub OUTB OUT VIN VIN sg13_hv_pmos w=1u l=3u
* half of xpub, so OUTB wins the race while vin ramps without vdd
xpu OUT OUTB VIN VIN sg13_hv_pmos w=0.5u l=3u

* keeper
* small, it only holds OUT low against leakage while vdd is absent
xkeep OUT OUTB GND GND sg13_hv_nmos w=0.5u l=1u

* OUTB bias without VDD
* OUTB gets a bias towards VIN instead of a keeper, so OUT low is the only stable state with
* VDD at 0 V. in normal use the chain conducts only with IN high and VIN above about 2 V.
* diode drop keeps the chain under 50 nA at vin 3.3 v, vdd 1.08 v
xbiasd VIN nbd nbd VIN sg13_hv_pmos w=0.3u l=10u
* four of l=10u, the longest in the model range, for at most 50 nA
xbias1 nbd VDD nb1 VIN sg13_hv_pmos w=0.3u l=10u
* chain, as xbias1
xbias2 nb1 VDD nb2 VIN sg13_hv_pmos w=0.3u l=10u
* chain, as xbias1
xbias3 nb2 VDD nb3 VIN sg13_hv_pmos w=0.3u l=10u
* chain, as xbias1
xbias4 nb3 VDD OUTB VIN sg13_hv_pmos w=0.3u l=10u

* power-up skew
* about 40 ff, pulls OUTB up with a fast vin ramp against 30 ff of load on OUT
xcup OUTB VIN cap_cmim w=5u l=5u
* about 40 ff, holds OUT near ground during the same ramp
xcdown OUT GND cap_cmim w=5u l=5u

* wire loads
* local routes of the inverter and the latch
cw_inb inb GND 2f
cw_outb OUTB GND 3f
cw_out OUT GND 3f

.ends hazwake_ls
