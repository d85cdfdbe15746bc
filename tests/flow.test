package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases flow]
source [file join $root flow flow_reports.tcl]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-flow-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    global cases
    flow_reports::read_file [file join $cases $name]
}

proc replaced {name from to} {
    set text [case $name]
    if {[string first $from $text] < 0} {
        error "$name holds no '$from'"
    }
    string map [list $from $to] $text
}

# Runs the flow script against a stand-in flow and returns its exit code,
# its standard output and its standard error.
proc run_flow {flow_home} {
    global root scratch env
    set saved [array get env]
    set env(FLOW_HOME) $flow_home
    set env(SIGNOFF_DIR) [file join $scratch run]
    set output_file [file join $scratch stdout.txt]
    set error_file [file join $scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $root flow run_flow.tcl] \
        > $output_file 2> $error_file}]
    foreach name {FLOW_HOME SIGNOFF_DIR} {
        unset env($name)
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        }
    }
    list $code [flow_reports::read_file $output_file] [flow_reports::read_file $error_file]
}

# timing

test slacks-known {worst setup and hold of each corner} -body {
    flow_reports::slacks [case timing_good.rpt] {slow fast}
} -result {setup_slow 19.2917 hold_slow 0.3810 setup_fast 19.7111 hold_fast 0.1284}

test slacks-violated {negative slacks keep their sign} -body {
    set slacks [flow_reports::slacks [case timing_violated.rpt] {slow fast}]
    list $slacks [flow_reports::worst [dict values $slacks]]
} -result {{setup_slow -0.2500 hold_slow 0.3810 setup_fast 19.7111 hold_fast -0.0420} -0.2500}

test slacks-order {the smaller slack wins whichever path comes first} -body {
    set good [case timing_good.rpt]
    set first [string first "Startpoint: reset_sync\[1\]\$_DFF_PN0_\n" $good [string first "Corner: fast" $good]]
    set hold_fast_start [string last "Startpoint:" $good [string first "Path Type: min\nCorner: fast" $good]]
    set blocks [string range $good $hold_fast_start end]
    set second [string first "Startpoint:" $blocks 1]
    set swapped [string range $good 0 [expr {$hold_fast_start - 1}]][string range $blocks $second end][string range $blocks 0 [expr {$second - 1}]]
    list [dict get [flow_reports::slacks $good {slow fast}] hold_fast] \
        [dict get [flow_reports::slacks $swapped {slow fast}] hold_fast] \
        [dict get [flow_reports::slacks $good {slow fast}] hold_slow]
} -result {0.1284 0.1284 0.3810}

test worst-order {the worst of unequal values in both orders} -body {
    list [flow_reports::worst {0.3810 0.1284}] [flow_reports::worst {0.1284 0.3810}] \
        [flow_reports::worst {19.7111 -0.0420 0.1284}]
} -result {0.1284 0.1284 -0.0420}

test worst-empty {no values fail} -body {
    flow_reports::worst {}
} -returnCodes error -result {no values}

test slacks-missing {a missing report fails} -body {
    flow_reports::read_file [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {no file *no_such.rpt}

test slacks-empty {an empty report fails} -body {
    flow_reports::slacks "" {slow fast}
} -returnCodes error -result {timing report: no time unit of 1ns}

test slacks-one-corner {a report without the fast corner fails} -body {
    flow_reports::slacks [case timing_slow_only.rpt] {slow fast}
} -returnCodes error -result {timing report: no setup path at corner fast}

test slacks-cut {a slack line cut short fails} -body {
    flow_reports::slacks [case timing_cut.rpt] {slow fast}
} -returnCodes error -result {timing report: path 10 has no single slack line}

test slacks-garbled {a garbled slack fails} -body {
    flow_reports::slacks [replaced timing_good.rpt "0.1284   slack" "0.12 84   slack"] {slow fast}
} -returnCodes error -result {timing report: path 9: slack line not parsed}

test slacks-unit {a report in picoseconds fails} -body {
    flow_reports::slacks [replaced timing_good.rpt " time 1ns" " time 1ps"] {slow fast}
} -returnCodes error -result {timing report: no time unit of 1ns}

test slacks-no-paths {a check with no paths fails} -body {
    flow_reports::slacks "[case timing_good.rpt]No paths found.\n" {slow fast}
} -returnCodes error -result {timing report: a check found no paths}

test slacks-verdict {a negative slack marked as met fails} -body {
    flow_reports::slacks [replaced timing_violated.rpt "-0.0420   slack (VIOLATED)" "-0.0420   slack (MET)"] {slow fast}
} -returnCodes error -result {timing report: path 9: slack -0.0420 marked MET}

test slacks-no-corner {a path without its corner fails} -body {
    flow_reports::slacks [replaced timing_good.rpt "Path Type: min\nCorner: fast" "Path Type: min"] {slow fast}
} -returnCodes error -result {timing report: path 9 has no corner}

test slacks-other-corner {a corner that was not asked for fails} -body {
    flow_reports::slacks [case timing_good.rpt] {slow typical}
} -returnCodes error -result {timing report: path 6 is at corner fast, not one of slow typical}

# routing

test route-known {four violations, as the router logged last} -body {
    flow_reports::route_violations [case route_four.rpt] [case route_four.log]
} -result 4

test route-clean {an empty report after a last count of 0} -body {
    flow_reports::route_violations [case route_clean.rpt] [case route_clean.log]
} -result 0

test route-disagree {a report that the last count does not match fails} -body {
    flow_reports::route_violations [case route_four.rpt] [case route_clean.log]
} -returnCodes error -result {route log counts 0 violations, its report 4}

test route-not-first {the last count is used, not the first} -body {
    flow_reports::route_violations [case route_clean.rpt] [case route_four.log]
} -returnCodes error -result {route log counts 4 violations, its report 0}

test route-garbled {a garbled bbox fails} -body {
    flow_reports::route_violations [case route_garbled.rpt] [case route_four.log]
} -returnCodes error -match glob -result {route report: line 6 not parsed:*}

test route-cut {a violation cut short fails} -body {
    flow_reports::route_violations [case route_cut.rpt] [case route_four.log]
} -returnCodes error -result {route report: the last violation is cut short}

test route-no-count {a log without the router's count fails} -body {
    flow_reports::route_violations [case route_clean.rpt] [case antenna_clean.log]
} -returnCodes error -result {route log: no count of violations}

# antennas

test antenna-known {nets with violations} -body {
    list [flow_reports::antenna_violations [case antenna_three.log]] \
        [flow_reports::antenna_violations [case antenna_clean.log]]
} -result {3 0}

test antenna-cut {a log without the pin count fails} -body {
    flow_reports::antenna_violations [case antenna_cut.log]
} -returnCodes error -result {antenna log: not exactly one count of nets and one of pins}

test antenna-twice {two checks in one log fail} -body {
    flow_reports::antenna_violations [case route_clean.log]
} -returnCodes error -result {antenna log: not exactly one count of nets and one of pins}

test antenna-mismatch {violating pins without a violating net fail} -body {
    flow_reports::antenna_violations [replaced antenna_three.log "Found 3 net" "Found 0 net"]
} -returnCodes error -result {antenna log: 0 nets but 5 pins}

# the script around a flow that fails

test script-stopped {a flow that stops gives no figure} -body {
    lassign [run_flow [file join $cases stopped_flow]] code output errors
    list $code $output [string match "*the flow stopped*routing stopped*" $errors]
} -result {1 {} 1}

test script-no-database {a flow that writes no database gives no figure} -body {
    lassign [run_flow [file join $cases empty_flow]] code output errors
    list $code $output [string match "*wrote no *6_final.odb*" $errors]
} -result {1 {} 1}

test script-no-flow {a missing flow gives no figure} -body {
    lassign [run_flow [file join $cases nokit]] code output errors
    list $code $output [string trim $errors]
} -result {1 {} {run_flow: FLOW_HOME does not hold the OpenROAD flow}}

file delete -force $scratch
cleanupTests
