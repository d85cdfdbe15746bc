SEQ_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_CELL_MODELS = $(SEQ_STDCELL)/verilog/sg13g2_udp.v $(SEQ_STDCELL)/verilog/sg13g2_stdcell.v
SEQ_LOGIC = build/logic

BUILD_ALL += build/hazwake_seq.spice build/hazwake_seq_event.vvp
LOGIC_TESTS += logic-icarus logic-icarus-gates seq-lint
TESTS += seq-spice-test seq-event-compile-test seq-event-measure-test

# synthesis, which also writes build/hazwake_seq.v
build/hazwake_seq.json: rtl/hazwake_seq.sv scripts/synth_seq.tcl
	mkdir -p build
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/hazwake_seq_synth.log -c scripts/synth_seq.tcl

build/hazwake_seq.spice: build/hazwake_seq.json scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl $< $(SEQ_STDCELL)/spice/sg13g2_stdcell.spice $@

# Icarus compile of a gate netlist for the event view: $(1) netlist, $(2) output.
# The kit's cell models make Icarus print one "sorry" for every specify path
# with ifnone on an edge. Those paths carry zero delays, so the lines are
# expected, and an exit status of 1 is accepted with them alone, because the
# status cannot tell them from errors. Any other message, any other exit
# status, or ports other than clk en pgood in and rel ready out (the order of
# the d_cosim vectors) fails the compile.
SEQ_IFNONE = .*/sg13g2_stdcell\.v:[0-9]*: sorry: ifnone with an edge-sensitive path is not supported\.
SEQ_EVENT_PORTS = 0 /INPUT 1 "clk" 1 /INPUT 1 "en" 2 /INPUT 1 "pgood" 3 /OUTPUT 1 "rel" 4 /OUTPUT 1 "ready"
define seq_event_compile
	rm -f $(2) $(2).part $(2).log
	status=0; iverilog -g2012 -s hazwake_seq -o $(2).part $(SEQ_CELL_MODELS) $(1) 2> $(2).log || status=$$?; \
	    if grep -q -v -x '$(SEQ_IFNONE)' $(2).log; then \
	        cat $(2).log; echo "seq_event_compile: $(1): unexpected messages"; exit 1; fi; \
	    if [ $$status -gt 1 ] || { [ $$status -eq 1 ] && [ ! -s $(2).log ]; }; then \
	        cat $(2).log; echo "seq_event_compile: $(1): iverilog exit status $$status"; exit 1; fi; \
	    ports=$$(sed -n '/scope module, "hazwake_seq"/,/^S_/s/^ *\.port_info \([0-9]*\) \(.*\);$$/\1 \2/p' $(2).part | tr '\n' ' '); \
	    if [ "$$ports" != '$(SEQ_EVENT_PORTS) ' ]; then \
	        echo "seq_event_compile: $(1): ports are '$$ports'"; exit 1; fi
	mv $(2).part $(2)
endef

build/hazwake_seq_event.vvp: build/hazwake_seq.json
	$(call seq_event_compile,build/hazwake_seq.v,$@)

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

# The event view's compile must reject a broken netlist, a missing cell and
# swapped ports, and accept the synthesised netlist.
SEQ_EVENT_TEST = build/seq_event_compile_test
.PHONY: seq-event-compile-test
seq-event-compile-test: build/hazwake_seq.json
	rm -rf $(SEQ_EVENT_TEST)
	mkdir -p $(SEQ_EVENT_TEST)
	sed 's/^endmodule/  wire ;\nendmodule/' build/hazwake_seq.v > $(SEQ_EVENT_TEST)/syntax.v
	sed '0,/sg13g2_inv_1 /s//sg13g2_nokit_1 /' build/hazwake_seq.v > $(SEQ_EVENT_TEST)/cell.v
	sed 's/^module hazwake_seq(clk, en, pgood, rel, ready);/module hazwake_seq(en, clk, pgood, rel, ready);/' \
	    build/hazwake_seq.v > $(SEQ_EVENT_TEST)/ports.v
	grep -q '^module hazwake_seq(en, clk' $(SEQ_EVENT_TEST)/ports.v
	for case in syntax cell ports; do \
	    if $(MAKE) -s --no-print-directory seq-event-compile-one SEQ_EVENT_IN=$(SEQ_EVENT_TEST)/$$case.v \
	        SEQ_EVENT_OUT=$(SEQ_EVENT_TEST)/$$case.vvp > $(SEQ_EVENT_TEST)/$$case.txt 2>&1; then \
	        echo "fail: $$case accepted"; exit 1; fi; \
	    test ! -e $(SEQ_EVENT_TEST)/$$case.vvp || { echo "fail: $$case left an output"; exit 1; }; \
	    echo "pass: $$case rejected"; \
	done
	$(MAKE) -s --no-print-directory seq-event-compile-one SEQ_EVENT_IN=build/hazwake_seq.v \
	    SEQ_EVENT_OUT=$(SEQ_EVENT_TEST)/good.vvp > $(SEQ_EVENT_TEST)/good.txt 2>&1 \
	    || { cat $(SEQ_EVENT_TEST)/good.txt; echo "fail: synthesised netlist rejected"; exit 1; }
	test -s $(SEQ_EVENT_TEST)/good.vvp
	echo "seq_event_compile_test passed"

.PHONY: seq-event-compile-one
seq-event-compile-one:
	$(call seq_event_compile,$(SEQ_EVENT_IN),$(SEQ_EVENT_OUT))

# known answers of the event-view bench's measurement, no kit needed
.PHONY: seq-event-measure-test
seq-event-measure-test:
	mkdir -p build/blocks
	(cd benches/blocks && ROOT=$(CURDIR) ngspice -b seq_event_measure_test.sp) \
	    > build/blocks/seq_event_measure_test.log 2>&1 \
	    || { cat build/blocks/seq_event_measure_test.log; echo "seq_event_measure_test failed"; exit 1; }
	grep -q "seq_event_measure_test passed" build/blocks/seq_event_measure_test.log \
	    || { echo "seq_event_measure_test printed no verdict"; exit 1; }
	echo "seq_event_measure_test passed"

.PHONY: seq-tests
seq-tests: seq-lint logic-icarus logic-icarus-gates seq-spice-test seq-event-compile-test seq-event-measure-test
