# the datasheet's curves, outside CI; each target runs its benches two at a
# time and draws into doc/plots
PLOT_FIGURES = wake regulation loop psrr dropout

.PHONY: plots $(addprefix plot-,$(PLOT_FIGURES))
plots: build deps
	tclsh scripts/plots/plots.tcl $(PLOT_FIGURES)

$(addprefix plot-,$(PLOT_FIGURES)): plot-%: build deps
	tclsh scripts/plots/plots.tcl $*
