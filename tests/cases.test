package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts cases.tcl]

test figures-order {figure lines in order, other lines left out} -body {
    cases::figures "vreg = 1.2045\nWarning: x = 3\n  ron_ohm = 7.12  \nvreg = 1.2010\n"
} -result {vreg 1.2045 ron_ohm 7.12 vreg 1.2010}

test check-garbled {a case that is not NAME=VALUE fails} -body {
    cases::check iload=1m,adaptive
} -returnCodes error -result {not NAME=VALUE,...: iload=1m,adaptive}

test check-good {a case of two parameters and the empty case pass} -body {
    cases::check iload=1m,adaptive=0
    cases::check ""
} -result {}

test deck-body {leaf cells of the netlist and the top's includes are dropped, others kept} -body {
    lassign [cases::deck_body [file join $root tests cases decks bench.sp] $root {hazwake_pass hazwake_ea}] title body
    list $title \
        [regexp -line {^\.include .*/hazwake_pass\.spice$} $body] \
        [regexp -line {^\.include .*/hazwake_ea\.spice$} $body] \
        [regexp -line {^\.subckt hazwake_ldo } $body] \
        [regexp -line "^\\.include [file join $root spice hazwake_seq_event.spice]\$" $body] \
        [regexp -line "^\\.include [file join $root benches supplies.sp]\$" $body] \
        [regexp -line "^r1 $root 0 1k\$" $body] \
        [regexp -line {^\.end$} $body]
} -result {{test deck with a leaf cell, the top netlist and the event view} 0 0 1 1 1 1 0}

test deck-missing {a deck that is not there fails} -body {
    cases::deck_body [file join $root tests cases decks none.sp] $root {}
} -returnCodes error -match glob -result {cannot read *none.sp}

test run-no-folder {a run without signoff's folder fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {cases::run [file join $root tests cases decks bench.sp] "" bench} message]
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_DIR is not set}}

test mode-parameters {the output mode from signoff's variables, in a fixed order} -body {
    set saved [array get ::env SIGNOFF_C*]
    unset -nocomplain ::env(SIGNOFF_CAPLESS) ::env(SIGNOFF_COUT)
    set none [cases::mode_parameters]
    set ::env(SIGNOFF_COUT) 100p
    set ::env(SIGNOFF_CAPLESS) 1
    set both [cases::mode_parameters]
    unset ::env(SIGNOFF_CAPLESS) ::env(SIGNOFF_COUT)
    array set ::env $saved
    list $none $both
} -result {{} {capless=1 cout=100p}}

test mode-garbled {a mode variable that is not a number fails} -body {
    set saved [array get ::env SIGNOFF_C*]
    set ::env(SIGNOFF_CAPLESS) {1;x}
    set status [catch {cases::mode_parameters} message]
    unset ::env(SIGNOFF_CAPLESS)
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_CAPLESS is not a number: '1;x'}}

cleanupTests
