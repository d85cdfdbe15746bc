# the datasheet's curves, outside CI; each target runs its benches two at a
# time and draws into doc/plots
PLOT_FIGURES = wake regulation loop psrr dropout capless_wake capless_loop capless_line capless_release

.PHONY: plots $(addprefix plot-,$(PLOT_FIGURES))
plots: build deps
	tclsh scripts/plots/plots.tcl $(PLOT_FIGURES)

$(addprefix plot-,$(PLOT_FIGURES)): plot-%: build deps
	tclsh scripts/plots/plots.tcl $*

# the datasheet's table of rows, from the reports that the last `make check`
# left in build/signoff; RUN names that run
.PHONY: datasheet-table
datasheet-table:
	test -n "$(RUN)" || { echo "give RUN=\"the run that made the reports\""; exit 1; }
	tclsh scripts/datasheet_table.tcl "$(RUN)" doc/datasheet.md $(CONFIGS)
