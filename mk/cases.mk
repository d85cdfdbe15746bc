# Wake-up cases outside CI, at tt. Each takes 10 to 30 CPU-minutes.
WAKE_CASES = en_before_edge en_after_edge clk_held load_0ma load_10ma load_20ma vin_late

case_en_before_edge = benches/wake.sp ten=2.49u
case_en_after_edge = benches/wake.sp ten=2.512u
case_clk_held = benches/cases/wake_clk_held.sp
case_load_0ma = benches/wake.sp rload=1e9
case_load_10ma = benches/wake.sp rload=120
case_load_20ma = benches/wake.sp rload=60
case_vin_late = benches/cases/wake_vin_late.sp

.PHONY: wake-cases $(addprefix wake-case-,$(WAKE_CASES))
wake-cases: $(addprefix wake-case-,$(WAKE_CASES))
	cat $(addprefix build/cases/,$(addsuffix .txt,$(WAKE_CASES)))

$(addprefix wake-case-,$(WAKE_CASES)): wake-case-%: build
	tclsh scripts/wake_case.tcl $* $(case_$*)
