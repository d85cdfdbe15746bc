# capless runs outside CI, at tt; results and failures go to build/capless
.PHONY: capless-wake-20ma wrong-strap

capless-wake-20ma: build
	tclsh scripts/capless_runs.tcl wake-20ma

# CAPLESS high with 1 uF and low with 100 pF, both outside the operating conditions
wrong-strap: build
	tclsh scripts/capless_runs.tcl wrong-strap
