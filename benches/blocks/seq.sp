hazwake_seq at transistor level, clocked wake-up with pgood high at 30 us
.include ../../build/hazwake_seq.spice

vvdd vdd 0 {vlogic}
.csparam vlogic_level={vlogic}

* clock, enable and pgood through 50 Ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 0.2u 0 0.202u {vlogic})
ren en_src en 50
vpgood pgood_src 0 pwl(0 0 30u 0 30.002u {vlogic})
rpgood pgood_src pgood 50

xseq clk en pgood 0 release ready vdd 0 hazwake_seq

* level-shifter input and wire, estimated
cw_release release 0 10f
cw_ready ready 0 10f

.control
save v(release) v(ready) i(vvdd)
tran 100n 100u
rusage time

* edges at 73.5 us (release) and 74.5 us (ready) from the clock phase, pgood
* stable long before the count
let half = vlogic_level / 2
meas tran t_release when v(release)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran release_early max v(release) from=0 to=73u
meas tran ready_early max v(ready) from=0 to=74u
meas tran release_end min v(release) from=74u to=100u
meas tran ready_end min v(ready) from=75u to=100u

* VDD current in reset with the clock low, before en rises
meas tran idd_reset avg i(vvdd) from=50n to=150n

* a check whose measurement failed is not counted as passed
let low = 0.1 * vlogic_level
let high = 0.9 * vlogic_level
let passed = 0
if t_release > 73u and t_release < 74u
  let passed = passed + 1
end
if t_ready > 74u and t_ready < 75u
  let passed = passed + 1
end
if release_early < low and ready_early < low
  let passed = passed + 1
end
if release_end > high and ready_end > high
  let passed = passed + 1
end
let failures = 4 - passed
echo "seq_failures =" $&failures
if failures > 0
  quit 1
end
.endc
.end
