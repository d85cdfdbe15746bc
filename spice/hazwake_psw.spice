.subckt hazwake_psw VDD GND EN PGOOD VDD_SEQ EN_SEQ PGOOD_SEQ REL_CORE RDY_CORE RELEASE READY CAPLESS CAPLESS_LS CAPLESS_SEQ

* enable input
* w=0.3u l=0.35u, the least off-state leakage among small lv pmos at ff, 85 c
xdisp disable EN VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* l=0.13u, because longer lv nmos leak more at ff, 85 c in this model
xdisn disable EN GND GND sg13_lv_nmos w=0.3u l=0.13u

* header and supply
* thick oxide for picoamperes off, about 1.3 kohm at ss, -40 c, 1.08 v, so a few mV at the clocked current
xhead VDD_SEQ disable VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4
* about 10 pf, so a clock edge of about 0.7 pc moves VDD_SEQ by under 6%
xcdec VDD_SEQ GND cap_cmim w=80u l=80u
* weak, empties xcdec in a few us, slower than the reset hold falls
* thick oxide, because a thin-oxide gate held at VDD leaks nanoamperes at ff, 85 c
xdrain VDD_SEQ disable GND GND sg13_hv_nmos w=0.3u l=1u

* supply detector
* seq_down falls once VDD_SEQ is within about one pmos threshold of VDD
* strong pmos against the weak xdetn sets the trip near 0.75 VDD
xdetp seq_down VDD_SEQ VDD VDD sg13_lv_pmos w=1u l=0.13u
* thick oxide, high threshold and picoamperes off with VDD_SEQ at 0
xdetn seq_down VDD_SEQ GND GND sg13_hv_nmos w=0.3u l=1u

* reset hold
* The pull-up reaches hold through xrhold and the pull-downs act on hold
* itself, so hold rises about 100 ns after VDD_SEQ is up and falls at once.
* series pull-up, minimum size
xholdp1 hold_mid disable VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xholdp1
xholdp2 hold_drive seq_down hold_mid VDD sg13_lv_pmos w=0.3u l=0.35u
* two segments of about 48 kohm
xrhold1 hold_drive hold_r GND rppd w=0.5u l=90u
* as xrhold1
xrhold2 hold_r hold GND rppd w=0.5u l=90u
* about 1 pf, with xrhold about 100 ns
xchold hold GND cap_cmim w=26u l=26u
* empties xchold in a few ns once EN falls
xholdn1 hold disable GND GND sg13_lv_nmos w=0.3u l=0.13u
* as xholdn1, once VDD_SEQ drops
xholdn2 hold seq_down GND GND sg13_lv_nmos w=0.3u l=0.13u

* en_seq, falling with EN through two gates
* minimum size nand
xrstp1 reset_seq hold VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xrstp1
xrstp2 reset_seq EN VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* series pair, minimum length
xrstn1 reset_seq hold rst_mid GND sg13_lv_nmos w=0.3u l=0.13u
* as xrstn1
xrstn2 rst_mid EN GND GND sg13_lv_nmos w=0.3u l=0.13u
* least leakage, still a few ns into the synchroniser flops and the three gates
xenp EN_SEQ reset_seq VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* l=0.13u for the least leakage
xenn EN_SEQ reset_seq GND GND sg13_lv_nmos w=0.3u l=0.13u

* pgood into the sequencer
* PGOOD_SEQ is held at 0 V while the sequencer is off. A pgood level that
* wanders while VDD ramps without VIN, on the gates of unpowered cells,
* stopped the power-up bench at ss_cold with "timestep too small".
* nand of PGOOD and EN_SEQ, as the release nand below
xpgp1 pgood_n PGOOD VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xpgp1
xpgp2 pgood_n EN_SEQ VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* series pair, minimum length
xpgn1 pgood_n PGOOD pg_mid GND sg13_lv_nmos w=0.3u l=0.13u
* as xpgn1
xpgn2 pg_mid EN_SEQ GND GND sg13_lv_nmos w=0.3u l=0.13u
* drives one flop input
xpgop PGOOD_SEQ pgood_n VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xdisn
xpgon PGOOD_SEQ pgood_n GND GND sg13_lv_nmos w=0.3u l=0.13u

* isolation of release
* nand of REL_CORE and EN_SEQ, minimum size
xrelp1 release_n REL_CORE VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xrelp1
xrelp2 release_n EN_SEQ VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* series pair, minimum length
xreln1 release_n REL_CORE rel_mid GND sg13_lv_nmos w=0.3u l=0.13u
* as xreln1
xreln2 rel_mid EN_SEQ GND GND sg13_lv_nmos w=0.3u l=0.13u
* drives the level shifter input only
xrelop RELEASE release_n VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xdisn
xrelon RELEASE release_n GND GND sg13_lv_nmos w=0.3u l=0.13u

* isolation of ready
* nand of RDY_CORE and EN_SEQ, as the release nand
xrdyp1 ready_n RDY_CORE VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xrdyp1
xrdyp2 ready_n EN_SEQ VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xreln1
xrdyn1 ready_n RDY_CORE rdy_mid GND sg13_lv_nmos w=0.3u l=0.13u
* as xreln1
xrdyn2 rdy_mid EN_SEQ GND GND sg13_lv_nmos w=0.3u l=0.13u
* least leakage, a few ns into the pin's 20 ff
xrdyop READY ready_n VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xdisn
xrdyon READY ready_n GND GND sg13_lv_nmos w=0.3u l=0.13u

* capless strap into the sequencer, held at 0 V while it is off, as PGOOD_SEQ
* nand of CAPLESS and EN_SEQ, as the pgood nand
xclsp1 capless_seq_n CAPLESS VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xclsp1
xclsp2 capless_seq_n EN_SEQ VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xpgn1
xclsn1 capless_seq_n CAPLESS cls_mid GND sg13_lv_nmos w=0.3u l=0.13u
* as xpgn1
xclsn2 cls_mid EN_SEQ GND GND sg13_lv_nmos w=0.3u l=0.13u
* drives one flop input
xclsop CAPLESS_SEQ capless_seq_n VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xdisn
xclson CAPLESS_SEQ capless_seq_n GND GND sg13_lv_nmos w=0.3u l=0.13u

* capless strap into its level shifter, always on
* CAPLESS AND EN, so the shifter's input is low while EN is low whatever the
* strap, because a shifter held high draws about 1 uA through its bias device
* at ff, 85 c.
* nand of CAPLESS and EN, as the pgood nand
xcllp1 capless_ls_n CAPLESS VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xcllp1
xcllp2 capless_ls_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xpgn1
xclln1 capless_ls_n CAPLESS cll_mid GND sg13_lv_nmos w=0.3u l=0.13u
* as xpgn1
xclln2 cll_mid EN GND GND sg13_lv_nmos w=0.3u l=0.13u
* drives the shifter input only
xcllop CAPLESS_LS capless_ls_n VDD VDD sg13_lv_pmos w=0.3u l=0.35u
* as xdisn
xcllon CAPLESS_LS capless_ls_n GND GND sg13_lv_nmos w=0.3u l=0.13u

* wire loads
* header gate and drain switch, across the block
cw_disable disable GND 5f
cw_seq_down seq_down GND 2f
cw_hold_mid hold_mid GND 1f
cw_hold hold GND 2f
cw_reset_seq reset_seq GND 2f
* out to the sequencer's synchroniser
cw_en_seq EN_SEQ GND 10f
cw_pgood_n pgood_n GND 2f
* out to the pgood synchroniser
cw_pgood_seq PGOOD_SEQ GND 5f
cw_release_n release_n GND 2f
cw_ready_n ready_n GND 2f
cw_release RELEASE GND 3f
cw_ready READY GND 3f
cw_capless_seq_n capless_seq_n GND 2f
* out to the capless flop
cw_capless_seq CAPLESS_SEQ GND 5f
cw_capless_ls_n capless_ls_n GND 2f
* across the macro to the capless shifter
cw_capless_ls CAPLESS_LS GND 10f

.ends hazwake_psw
