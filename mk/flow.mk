FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

# tests/flow.test also runs with the others in test-measure
.PHONY: flow flow-test

# the sequencer through the OpenROAD flow, outside signoff, into build/flow
flow:
	tclsh flow/run_flow.tcl

# tcltest exits 0 on failures, so its totals are read instead
flow-test:
	mkdir -p build
	tclsh tests/flow.test > build/flow_test.log 2>&1; status=$$?; cat build/flow_test.log; test $$status -eq 0
	grep -Eq '^flow\.test:\s+Total\s+[1-9][0-9]*\s+Passed\s+[0-9]+\s+Skipped\s+0\s+Failed\s+0$$' build/flow_test.log
