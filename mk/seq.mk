SEQ_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LOGIC = build/logic

BUILD_ALL += build/hazwake_seq.spice
LOGIC_TESTS += logic-icarus logic-icarus-gates seq-lint
TESTS += seq-spice-test

# synthesis, which also writes build/hazwake_seq.v
build/hazwake_seq.json: rtl/hazwake_seq.sv scripts/synth_seq.tcl
	mkdir -p build
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/hazwake_seq_synth.log -c scripts/synth_seq.tcl

build/hazwake_seq.spice: build/hazwake_seq.json scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl $< $(SEQ_STDCELL)/spice/sg13g2_stdcell.spice $@

# The bench must both exit cleanly and print clean totals, so a crash or a
# bench that stops early fails too.
.PHONY: logic-icarus
logic-icarus:
	mkdir -p $(SEQ_LOGIC)
	iverilog -g2012 -Wall -o $(SEQ_LOGIC)/hazwake_seq_tb.vvp rtl/hazwake_seq.sv tb/hazwake_seq_tb.sv
	vvp -n $(SEQ_LOGIC)/hazwake_seq_tb.vvp > $(SEQ_LOGIC)/hazwake_seq_tb.log; \
	    status=$$?; cat $(SEQ_LOGIC)/hazwake_seq_tb.log; test $$status -eq 0
	grep -qx 'failures = 0' $(SEQ_LOGIC)/hazwake_seq_tb.log
	grep -qx 'unknown_outputs = 0' $(SEQ_LOGIC)/hazwake_seq_tb.log

# same bench on the synthesised netlist with the kit's cell models
.PHONY: logic-icarus-gates
logic-icarus-gates: build/hazwake_seq.json
	mkdir -p $(SEQ_LOGIC)
	iverilog -g2012 -o $(SEQ_LOGIC)/hazwake_seq_gates_tb.vvp \
	    $(SEQ_STDCELL)/verilog/sg13g2_udp.v $(SEQ_STDCELL)/verilog/sg13g2_stdcell.v \
	    build/hazwake_seq.v tb/hazwake_seq_tb.sv 2> $(SEQ_LOGIC)/hazwake_seq_gates_compile.log \
	    || { cat $(SEQ_LOGIC)/hazwake_seq_gates_compile.log; exit 1; }
	vvp -n $(SEQ_LOGIC)/hazwake_seq_gates_tb.vvp > $(SEQ_LOGIC)/hazwake_seq_gates_tb.log; \
	    status=$$?; cat $(SEQ_LOGIC)/hazwake_seq_gates_tb.log; test $$status -eq 0
	grep -qx 'failures = 0' $(SEQ_LOGIC)/hazwake_seq_gates_tb.log
	grep -qx 'unknown_outputs = 0' $(SEQ_LOGIC)/hazwake_seq_gates_tb.log

.PHONY: seq-lint
seq-lint:
	verilator --lint-only -Wall rtl/hazwake_seq.sv
	verilator --lint-only -Wall --timing --top-module hazwake_seq_tb rtl/hazwake_seq.sv tb/hazwake_seq_tb.sv

.PHONY: seq-spice-test
seq-spice-test:
	tclsh tb/seq_spice_test.tcl

.PHONY: seq-tests
seq-tests: seq-lint logic-icarus logic-icarus-gates seq-spice-test
