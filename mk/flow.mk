FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

# tests/flow.test also runs with the others in test-measure
.PHONY: flow flow-test

FLOW_INPUTS = flow/run_flow.tcl flow/config.mk flow/hazwake_seq.sdc flow/make_tracks.tcl \
    flow/fastroute.tcl flow/post_cts.tcl flow/pre_route.tcl

# Synthesis and the OpenROAD flow into build/flow. The routed netlist that
# it leaves in build/hazwake_seq.v is the one that both views simulate.
build/hazwake_seq.v: rtl/hazwake_seq.sv scripts/synth_seq.tcl $(FLOW_INPUTS)
	tclsh flow/run_flow.tcl --build

# the flow bench outside signoff, into build/flow_bench
flow: build/hazwake_seq_views.txt build/hazwake_seq_event.vvp
	tclsh flow/run_flow.tcl

# tcltest exits 0 on failures, so its totals are read instead
flow-test:
	mkdir -p build
	tclsh tests/flow.test > build/flow_test.log 2>&1; status=$$?; cat build/flow_test.log; test $$status -eq 0
	grep -Eq '^flow\.test:\s+Total\s+[1-9][0-9]*\s+Passed\s+[0-9]+\s+Skipped\s+0\s+Failed\s+0$$' build/flow_test.log
