# The sequencer's bench around the model, outside signoff. Its tests in
# tests/logic.test run with the others in test-measure.
.PHONY: logic-bench
logic-bench: build/hazwake_seq_event.v
	tclsh tb/logic_bench.tcl
