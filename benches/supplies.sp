* supplies and references of every bench

vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvdd vdd_s 0 {vlogic}
rvdd vdd_s vdd 0.1
iibias 0 ibias 1u
ribias ibias 0 100meg
vvref vref_s 0 0.4
rvref vref_s vref 1k

* the output capacitor: 1 uF off chip with its ESR and ESL, or below 10 nF
* the load domain's on-chip decoupling behind about 1 ohm of grid
vcap vout capn 0
cout capn esr {cout}
resr esr esl {cout < 10n ? 1 : 10m}
lesl esl 0 {cout < 10n ? 1p : 1n}
