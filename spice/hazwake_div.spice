* hazwake_div: feedback divider, 27 identical rppd segments

.subckt hazwake_div TOP PG FB GND

* 17 segments from TOP to PG, 1 from PG to FB, 9 from FB to GND
* FB = TOP/3 and PG = TOP/2.7, so pgood trips at VOUT 1.08 V
* each segment w=0.5u l=9u, about 4.8 kohm, 130 kohm in all
xrt1 TOP t1 GND rppd w=0.5u l=9u
xrt2 t1 t2 GND rppd w=0.5u l=9u
xrt3 t2 t3 GND rppd w=0.5u l=9u
xrt4 t3 t4 GND rppd w=0.5u l=9u
xrt5 t4 t5 GND rppd w=0.5u l=9u
xrt6 t5 t6 GND rppd w=0.5u l=9u
xrt7 t6 t7 GND rppd w=0.5u l=9u
xrt8 t7 t8 GND rppd w=0.5u l=9u
xrt9 t8 t9 GND rppd w=0.5u l=9u
xrt10 t9 t10 GND rppd w=0.5u l=9u
xrt11 t10 t11 GND rppd w=0.5u l=9u
xrt12 t11 t12 GND rppd w=0.5u l=9u
xrt13 t12 t13 GND rppd w=0.5u l=9u
xrt14 t13 t14 GND rppd w=0.5u l=9u
xrt15 t14 t15 GND rppd w=0.5u l=9u
xrt16 t15 t16 GND rppd w=0.5u l=9u
xrt17 t16 PG GND rppd w=0.5u l=9u
xrpg PG FB GND rppd w=0.5u l=9u
xrb1 FB b1 GND rppd w=0.5u l=9u
xrb2 b1 b2 GND rppd w=0.5u l=9u
xrb3 b2 b3 GND rppd w=0.5u l=9u
xrb4 b3 b4 GND rppd w=0.5u l=9u
xrb5 b4 b5 GND rppd w=0.5u l=9u
xrb6 b5 b6 GND rppd w=0.5u l=9u
xrb7 b6 b7 GND rppd w=0.5u l=9u
xrb8 b7 b8 GND rppd w=0.5u l=9u
xrb9 b8 GND GND rppd w=0.5u l=9u

* feed-forward zero near 300 kHz against the fb pole
xcff TOP FB cap_cmim w=62u l=62u $ about 5.8 pF across 86 kohm

cw_fb FB GND 10f
.ends
