# usage: openroad -exit flow/final_sta.tcl, with the FLOW_* variables that
# flow/run_flow.tcl sets

set_cmd_units -time ns -capacitance pF -distance um

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env(FLOW_[string toupper $corner]_LIBS) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(FLOW_ODB)

# The flow's rules give nominal wires. The slow corner takes them 11% up and
# the fast corner 11% down, which is the spread that sign-off assumes for
# this kit. adjust_rc scales from the extracted values, not from the last
# adjustment.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
foreach {corner factor} {slow 1.11 fast 0.89} {
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    write_spef [file join $::env(FLOW_SPEF_DIR) $corner.spef]
}

# The SDC takes its port delays from the built tree, and its loads are
# timed right only once the parasitics are read after it.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
foreach corner {slow fast} {
    read_spef -corner $corner [file join $::env(FLOW_SPEF_DIR) $corner.spef]
}

# worst path of each group, setup then hold, at each corner
sta::redirect_file_begin $::env(FLOW_TIMING_REPORT)
report_units
foreach corner {slow fast} {
    foreach delay {max min} {
        report_checks -path_delay $delay -corner $corner -digits 4
    }
}
sta::redirect_file_end

check_antennas
