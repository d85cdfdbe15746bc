KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PASS_GDS = build/layout/hazwake_pass.gds
PASS_PLOT = doc/plots/pass_layout.png

BUILD_ALL += $(PASS_GDS)
TESTS += layout-rules

# The script prints the strap resistance, which extraction leaves out.
$(PASS_GDS): scripts/layout/hazwake_pass.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd out=$@ -r scripts/layout/hazwake_pass.py \
	    > build/layout/hazwake_pass.log 2>&1; \
	    status=$$?; cat build/layout/hazwake_pass.log; \
	    if [ $$status -ne 0 ] || ! grep -q '^wrote ' build/layout/hazwake_pass.log; then rm -f $@; exit 1; fi

# always redrawn, for the layout fault
.PHONY: pass-layout pass-plot layout-rules
pass-layout:
	rm -f $(PASS_GDS)
	$(MAKE) $(PASS_GDS)

pass-plot: $(PASS_GDS)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd gds=$(PASS_GDS) -rd png=$(PASS_PLOT) \
	    -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd width=600 -rd height=760 -r scripts/layout/plot_layout.py

layout-rules: $(PASS_GDS)
	$(LAYOUT_PYTHON) scripts/layout/rule_lu_b.py $(PASS_GDS) hazwake_pass
	$(LAYOUT_PYTHON) scripts/layout/rule_wide_space.py $(PASS_GDS) hazwake_pass
