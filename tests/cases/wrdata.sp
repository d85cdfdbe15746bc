wrdata format of ngspice for the measurement tests

* same waveforms as wake_good/wake.dat
ven en 0 pwl(0 0 4u 0 6u 1.2)
rven en 0 1meg
vvout vout 0 pwl(0 0 6u 0 10u 0.3 40u 1.25 50u 1.205 60u 1.2)
rvout vout 0 1meg
vready ready 0 pwl(0 0 70u 0 80u 1.2)
rready ready 0 1meg
vsupply supply 0 dc 1.8
iload supply 0 pwl(0 1u 2u 80m 3u 1u 4u 1u 6u 10u 10u 35m 40u 34m 50u 1m)

* two poles at 100 Hz and 100 kHz behind a gain of 1000
vdrive drive 0 dc 0 ac 1
egain a 0 drive 0 1000
r1 a b 1k
c1 b 0 1.5915494309u
ebuffer c 0 b 0 1
r2 c d 1k
c2 d 0 1.5915494309n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1u 100u
let iin = -i(vsupply)
wrdata wake.dat v(en) v(vout) v(ready) iin
ac dec 20 1 100meg
let loop_gain = v(d)
let ab_ratio = 0.5 * v(b) / 1000
wrdata loop_1.dat loop_gain ab_ratio
.endc

.end
