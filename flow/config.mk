HAZWAKE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HAZWAKE_ROOT := $(abspath $(HAZWAKE_FLOW)/..)

export DESIGN_NAME = hazwake_seq
export PLATFORM = ihp-sg13g2

# The flow places the project's own synthesised netlist instead of running
# its Yosys script. flow/run_flow.tcl names the one that it synthesised, by
# default the build's.
export SYNTH_NETLIST_FILES = $(HAZWAKE_ROOT)/build/flow/hazwake_seq_synth.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(HAZWAKE_FLOW)/hazwake_seq.sdc

# The clock tree stage unsets SDC_FILE before its hook runs.
export HAZWAKE_SDC = $(SDC_FILE)

# both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# fixed seed of the detailed router, the flow's only seed
export OR_SEED = 1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(HAZWAKE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HAZWAKE_FLOW)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in the hook, after the SDC is read
# again, so that the port delays count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HAZWAKE_FLOW)/post_cts.tcl

# Fillers go in before detailed routing, and without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(HAZWAKE_FLOW)/pre_route.tcl
