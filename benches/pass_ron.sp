hazwake_pass on-resistance at vsg 1.14 V and 50 mV
.include ../spice/hazwake_pass.spice
.param vlogic=1.2 cout=1u
.include supplies.sp

* GATE 1.14 V under VIN and VOUT 50 mV under VIN, at the pins
* sense gates and cascodes held off at VIN
vgate gate vin -1.14
vds vin vout 0.05
vsab sab_gate vin 0
vcas vcas vin 0
vsab_out sab_out vout 0
vslim_out slim_out vout 0
xdut vin gate sab_gate vout vcas sab_out slim_out hazwake_pass

.control
save v(vin) v(vout) i(vds) i(vvin) i(vslim_out) i(vsab_out)
op
let ipass = abs(i(vds))
let ileak = abs(i(vvin)) + abs(i(vslim_out)) + abs(i(vsab_out))
print ipass ileak
if ipass < 1m or ileak > 1u
  echo "Error: the pass array does not carry the current alone"
  quit 1
end
let ipass_ma = ipass*1e3
let ron_ohm = (v(vin) - v(vout))/ipass
print ipass_ma ron_ohm
.endc
.end
