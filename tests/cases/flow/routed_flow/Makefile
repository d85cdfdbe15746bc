print-%:
	@echo "$*: $(abspath $(firstword $(MAKEFILE_LIST)))"

# routes nothing, but needs the synthesised netlist
finish:
	@grep -q '^module hazwake_seq(' $(SYNTH_NETLIST_FILES)
	@mkdir -p $(WORK_HOME)/results/ihp-sg13g2/hazwake_seq/base
	@cp $(dir $(firstword $(MAKEFILE_LIST)))6_final.v $(WORK_HOME)/results/ihp-sg13g2/hazwake_seq/base/
