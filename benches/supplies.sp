* supplies and references of every bench

vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvdd vdd_s 0 {vlogic}
rvdd vdd_s vdd 0.1
iibias 0 ibias 1u
ribias ibias 0 100meg
vvref vref_s 0 0.4
rvref vref_s vref 1k

* the off-chip output capacitor
vcap vout capn 0
cout capn esr 1u
resr esr esl 10m
lesl esl 0 1n
