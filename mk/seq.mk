SEQ_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_CELL_MODELS = $(SEQ_STDCELL)/verilog/sg13g2_udp.v $(SEQ_STDCELL)/verilog/sg13g2_stdcell.v
SEQ_LIBERTY = $(SEQ_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_LOGIC = build/logic
SEQ_EVENT_SHELL = rtl/hazwake_seq_event.sv

BUILD_ALL += build/hazwake_seq.spice build/hazwake_seq_event.vvp build/hazwake_seq_views.txt
LOGIC_TESTS += logic-icarus logic-icarus-gates seq-lint
TESTS += seq-spice-test seq-event-compile-test seq-event-measure-test

# The routed netlist build/hazwake_seq.v comes from the flow (mk/flow.mk).
# Yosys reads it back with the cells' port directions for the writer.
SEQ_READ_ROUTED = read_liberty -lib $(SEQ_LIBERTY); read_verilog build/hazwake_seq.v; \
    hierarchy -check -top hazwake_seq; check -assert
build/hazwake_seq.json: build/hazwake_seq.v
	rm -f $@
	yosys -q -p '$(SEQ_READ_ROUTED); write_json $@.part'
	mv $@.part $@

build/hazwake_seq.spice: build/hazwake_seq.json build/hazwake_seq.v scripts/seq_spice.tcl scripts/seq_views.tcl
	tclsh scripts/seq_spice.tcl build/hazwake_seq.json build/hazwake_seq.v \
	    $(SEQ_STDCELL)/spice/sg13g2_stdcell.spice $@

# The event view's Verilog is the routed netlist less fill and tap cells,
# and its SPICE side, spice/hazwake_seq_event.spice, is written from the
# same netlist. The SPICE file is committed, so it is rewritten only when
# it changes, and the stamp stands for it.
build/hazwake_seq_event.v: build/hazwake_seq.v scripts/seq_views.tcl
	tclsh scripts/seq_views.tcl --verilog build/hazwake_seq.v $@

build/hazwake_seq_event.stamp: build/hazwake_seq.json build/hazwake_seq.v scripts/seq_spice.tcl \
        scripts/seq_views.tcl
	tclsh scripts/seq_spice.tcl --event build/hazwake_seq.json build/hazwake_seq.v \
	    $(SEQ_STDCELL)/spice/sg13g2_stdcell.spice $(SEQ_LIBERTY) spice/hazwake_seq_event.spice
	touch $@

# Both views must hold exactly the routed netlist's instances less fill and tap.
build/hazwake_seq_views.txt: build/hazwake_seq.v build/hazwake_seq_event.v build/hazwake_seq.spice \
        build/hazwake_seq_event.stamp scripts/seq_views.tcl
	rm -f $@
	tclsh scripts/seq_views.tcl --check build/hazwake_seq.v build/hazwake_seq_event.v \
	    build/hazwake_seq.spice spice/hazwake_seq_event.spice > $@.part
	mv $@.part $@

# Icarus compile of a gate netlist under the event view's shell: $(1)
# netlist, $(2) shell, $(3) output. The kit's cell models make Icarus print one
# "sorry" for every specify path with ifnone on an edge. Those paths carry
# zero delays, so the lines are expected, and an exit status of 1 is
# accepted with them alone, because the status cannot tell them from errors.
# Any other message, any other exit status, or shell ports other than clk
# en pgood capless in and rel ready out (the order of the d_cosim vectors)
# fails the compile.
SEQ_IFNONE = .*/sg13g2_stdcell\.v:[0-9]*: sorry: ifnone with an edge-sensitive path is not supported\.
SEQ_EVENT_PORTS = 0 /INPUT 1 "clk" 1 /INPUT 1 "en" 2 /INPUT 1 "pgood" 3 /INPUT 1 "capless" \
    4 /OUTPUT 1 "rel" 5 /OUTPUT 1 "ready"
define seq_event_compile
	rm -f $(3) $(3).part $(3).log
	status=0; iverilog -g2012 -s hazwake_seq_event -o $(3).part $(SEQ_CELL_MODELS) $(1) $(2) 2> $(3).log \
	    || status=$$?; \
	    if grep -q -v -x '$(SEQ_IFNONE)' $(3).log; then \
	        cat $(3).log; echo "seq_event_compile: $(1): unexpected messages"; exit 1; fi; \
	    if [ $$status -gt 1 ] || { [ $$status -eq 1 ] && [ ! -s $(3).log ]; }; then \
	        cat $(3).log; echo "seq_event_compile: $(1): iverilog exit status $$status"; exit 1; fi; \
	    ports=$$(sed -n '/scope module, "hazwake_seq_event"/,/^S_/s/^ *\.port_info \([0-9]*\) \(.*\);$$/\1 \2/p' \
	        $(3).part | tr '\n' ' '); \
	    if [ "$$ports" != '$(SEQ_EVENT_PORTS) ' ]; then \
	        echo "seq_event_compile: $(1): ports are '$$ports'"; exit 1; fi
	mv $(3).part $(3)
endef

build/hazwake_seq_event.vvp: build/hazwake_seq_event.v build/hazwake_seq_event.stamp $(SEQ_EVENT_SHELL)
	$(call seq_event_compile,build/hazwake_seq_event.v,$(SEQ_EVENT_SHELL),$@)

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

# same bench on the routed netlist, less fill and tap, with the kit's cell models
.PHONY: logic-icarus-gates
logic-icarus-gates: build/hazwake_seq_event.v
	mkdir -p $(SEQ_LOGIC)
	iverilog -g2012 -o $(SEQ_LOGIC)/hazwake_seq_gates_tb.vvp \
	    $(SEQ_STDCELL)/verilog/sg13g2_udp.v $(SEQ_STDCELL)/verilog/sg13g2_stdcell.v \
	    build/hazwake_seq_event.v tb/hazwake_seq_tb.sv 2> $(SEQ_LOGIC)/hazwake_seq_gates_compile.log \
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

# The event view's compile must reject a broken netlist, a missing cell, a
# netlist without the capless port and a shell with swapped ports, and
# accept the routed netlist.
SEQ_EVENT_TEST = build/seq_event_compile_test
.PHONY: seq-event-compile-test
seq-event-compile-test: build/hazwake_seq_event.v
	rm -rf $(SEQ_EVENT_TEST)
	mkdir -p $(SEQ_EVENT_TEST)
	sed 's/^endmodule/  wire ;\nendmodule/' build/hazwake_seq_event.v > $(SEQ_EVENT_TEST)/syntax.v
	sed '0,/sg13g2_inv_1 /s//sg13g2_nokit_1 /' build/hazwake_seq_event.v > $(SEQ_EVENT_TEST)/cell.v
	sed -e 's/^module hazwake_seq (capless,$$/module hazwake_seq (/' -e '/^ *input capless;$$/d' \
	    build/hazwake_seq_event.v > $(SEQ_EVENT_TEST)/no_capless.v
	! grep -q '^ *input capless;' $(SEQ_EVENT_TEST)/no_capless.v
	sed 's/^    input  wire clk,$$/    input  wire en_first,/; s/^    input  wire en,$$/    input  wire clk,/; s/en_first/en/' \
	    $(SEQ_EVENT_SHELL) > $(SEQ_EVENT_TEST)/ports_shell.sv
	grep -A1 '^module' $(SEQ_EVENT_TEST)/ports_shell.sv | grep -q 'input  wire en,'
	cp build/hazwake_seq_event.v $(SEQ_EVENT_TEST)/ports.v
	cp $(SEQ_EVENT_SHELL) $(SEQ_EVENT_TEST)/shell.sv
	for case in syntax:shell cell:shell no_capless:shell ports:ports_shell; do \
	    name=$${case%%:*}; shell=$${case##*:}; \
	    if $(MAKE) -s --no-print-directory seq-event-compile-one SEQ_EVENT_IN=$(SEQ_EVENT_TEST)/$$name.v \
	        SEQ_EVENT_SHELL_IN=$(SEQ_EVENT_TEST)/$$shell.sv SEQ_EVENT_OUT=$(SEQ_EVENT_TEST)/$$name.vvp \
	        > $(SEQ_EVENT_TEST)/$$name.txt 2>&1; then \
	        echo "fail: $$name accepted"; exit 1; fi; \
	    test ! -e $(SEQ_EVENT_TEST)/$$name.vvp || { echo "fail: $$name left an output"; exit 1; }; \
	    echo "pass: $$name rejected"; \
	done
	$(MAKE) -s --no-print-directory seq-event-compile-one SEQ_EVENT_IN=build/hazwake_seq_event.v \
	    SEQ_EVENT_SHELL_IN=$(SEQ_EVENT_SHELL) SEQ_EVENT_OUT=$(SEQ_EVENT_TEST)/good.vvp \
	    > $(SEQ_EVENT_TEST)/good.txt 2>&1 \
	    || { cat $(SEQ_EVENT_TEST)/good.txt; echo "fail: routed netlist rejected"; exit 1; }
	test -s $(SEQ_EVENT_TEST)/good.vvp
	echo "seq_event_compile_test passed"

.PHONY: seq-event-compile-one
seq-event-compile-one:
	$(call seq_event_compile,$(SEQ_EVENT_IN),$(SEQ_EVENT_SHELL_IN),$(SEQ_EVENT_OUT))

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
