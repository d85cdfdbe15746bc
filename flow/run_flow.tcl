# usage: tclsh flow/run_flow.tcl ?--build?

set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
source [file join $flow flow_reports.tcl]

proc fail {message} {
    puts stderr "Error: run_flow: $message"
    exit 1
}

proc tail_of {path} {
    if {[catch {flow_reports::read_file $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-19 end] \n]
}

switch -- $argv {
    "" {set build_mode 0}
    --build {set build_mode 1}
    default {fail "usage: run_flow.tcl ?--build?"}
}

# The folder of the routed netlist and the views is build, unless a test
# names another, which then holds its own copy of the event view too.
if {[info exists ::env(SEQ_BUILD_DIR)] && $::env(SEQ_BUILD_DIR) ne ""} {
    set build [file normalize $::env(SEQ_BUILD_DIR)]
    set event_view [file join $build hazwake_seq_event.spice]
} else {
    set build [file join $root build]
    set event_view [file join $root spice hazwake_seq_event.spice]
}
set netlist [file join $build hazwake_seq.v]

# tools
if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# Fresh work folder. The build's run leaves the routed netlist that make
# writes both views from; the bench's run must give that same file.
if {$build_mode} {
    set work [file join $build flow]
    file delete $netlist
} elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $build flow_bench]
}
file delete -force $work
file mkdir $work
cd $work

# the project's own synthesis of the RTL as it stands
set synthesised [file join $work hazwake_seq_synth.v]
set synth_log [file join $work synth.log]
if {[catch {exec env SEQ_SYNTH_DIR=$work yosys -c [file join $root scripts synth_seq.tcl] >& $synth_log}]
        || ![file exists $synthesised]} {
    fail "synthesis stopped; the end of $synth_log:\n[tail_of $synth_log]"
}

set make [list make --no-print-directory -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 \
    SYNTH_NETLIST_FILES=$synthesised]
set results [file join $work results ihp-sg13g2 hazwake_seq base]
set reports [file join $work reports ihp-sg13g2 hazwake_seq base]
set logs [file join $work logs ihp-sg13g2 hazwake_seq base]
set routed [file join $results 6_final.v]

# libraries and extraction rules as the flow sees them
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES 2>@1} settings]} {
    fail "flow settings not read: $settings"
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES} {
    if {![regexp -line "^$name: (.+)\$" $settings -> value] || ![llength $value]} {
        fail "flow setting $name not found"
    }
    foreach path $value {
        if {![file readable $path]} {
            fail "$name names $path, which is not readable"
        }
    }
    set setting($name) $value
}

# The flow's own lvs target fails as installed, so it is not run here.
if {[catch {exec {*}$make finish >& [file join $work flow.log]}]} {
    fail "the flow stopped; the end of [file join $work flow.log]:\n[tail_of [file join $work flow.log]]"
}
if {![file exists $routed]} {
    fail "the flow wrote no $routed"
}

if {$build_mode} {
    if {[catch {
        flow_reports::netlist_module [flow_reports::read_file $routed] hazwake_seq
        file copy -force $routed $netlist.part
        file rename -force $netlist.part $netlist
    } message]} {
        fail $message
    }
    puts "run_flow: routed netlist written to $netlist"
    exit 0
}
if {[catch {flow_reports::check_netlist $routed $build $event_view} message]} {
    fail $message
}

# timing and antennas of the routed design
set env(FLOW_ODB) [file join $results 6_final.odb]
set env(FLOW_SDC) [file join $flow hazwake_seq.sdc]
set env(FLOW_RCX_RULES) $setting(RCX_RULES)
set env(FLOW_SLOW_LIBS) $setting(SLOW_LIB_FILES)
set env(FLOW_FAST_LIBS) $setting(FAST_LIB_FILES)
set env(FLOW_SPEF_DIR) $work
set env(FLOW_TIMING_REPORT) [file join $work final_timing.rpt]
set sta_log [file join $work final_sta.log]
if {![file exists $env(FLOW_ODB)]} {
    fail "the flow wrote no $env(FLOW_ODB)"
}
if {[catch {exec openroad -no_init -no_splash -threads 2 -exit [file join $flow final_sta.tcl] >& $sta_log}]} {
    fail "the final timing run stopped; the end of $sta_log:\n[tail_of $sta_log]"
}

# figures
if {[catch {
    set slacks [flow_reports::slacks [flow_reports::read_file $env(FLOW_TIMING_REPORT)] {slow fast}]
    set slack [flow_reports::worst [dict values $slacks]]
    set route [flow_reports::route_violations \
        [flow_reports::read_file [file join $reports 5_route_drc.rpt]] \
        [flow_reports::read_file [file join $logs 5_2_route.log]]]
    set antenna [flow_reports::antenna_violations [flow_reports::read_file $sta_log]]
} message]} {
    fail $message
}

set summary [open [file join $work figures.txt] w]
dict for {key value} $slacks {
    puts $summary "$key = $value"
}
puts $summary "route_violations = $route"
puts $summary "antenna_nets = $antenna"
close $summary

puts "slack_ns = $slack"
puts "violations = [expr {$route + $antenna}]"
