PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD_ALL :=
TESTS :=
LOGIC_TESTS :=

.PHONY: all deps wake check test
all: build

include $(sort $(wildcard mk/*.mk))

.PHONY: build
build: $(BUILD_ALL)

# tools that the kit image lacks
deps: build/.deps
build/.deps:
	@mkdir -p build
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	touch $@

# main job: the wake-up at typical, its figures and a plot
wake: build deps
	signoff sim signoff/hazwake_ldo.toml wake --corner tt
	gnuplot -e "datafile='$(WAKE_DATA)'" scripts/wake_plot.gp > doc/plots/wake_tt.png

WAKE_DATA = build/signoff/hazwake_ldo.sim.wake/spec/wake/tt/wake.dat

# sign-off of every configuration, then the open items
check: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: build deps $(LOGIC_TESTS) $(TESTS) check

# the short benches once at the crossings of the ranges, outside CI
.PHONY: crossings
crossings: build
	tclsh scripts/crossings.tcl 7

# the wake-up at tt with the sequencer at transistor level, outside CI
.PHONY: wake-transistor
wake-transistor: build
	tclsh scripts/wake_transistor.tcl
