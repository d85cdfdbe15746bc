#!/usr/bin/env tclsh
# usage: tclsh scripts/run_cases.tcl DECK CASE ...
#
# Runs DECK once for each CASE, a list of NAME=VALUE joined by commas, as a
# command bench of signoff. The event view of the sequencer runs one analysis
# in a process, so a bench that needs several (an ac sweep at each limit
# level, say) runs one ngspice for each, in order and in one folder. The
# case.dat files that the runs write are kept, in order, as DECKNAME_1.dat,
# DECKNAME_2.dat and so on.

source [file join [file dirname [info script]] cases.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: run_cases.tcl DECK CASE ..."
    exit 2
}
set deck [lindex $argv 0]
set name [file rootname [file tail $deck]]

set status [catch {
    set folder [cases::environment SIGNOFF_DIR]
    foreach case [lrange $argv 1 end] {
        cases::check $case
    }
    set number 0
    set written 0
    foreach case [lrange $argv 1 end] {
        incr number
        file delete [file join $folder case.dat]
        set text [cases::run $deck $case ${name}_case$number]
        if {[file exists [file join $folder case.dat]]} {
            incr written
            file rename -force [file join $folder case.dat] [file join $folder ${name}_$written.dat]
        }
        foreach {figure value} [cases::figures $text] {
            puts "$figure = $value"
        }
    }
} message]
if {$status} {
    puts "Error: run_cases: $message"
    exit 1
}
