#!/usr/bin/env tclsh
# usage: tclsh scripts/run_cases.tcl DECK CASE ...
#
# Runs DECK once for each CASE, a list of NAME=VALUE joined by commas, as a
# command bench of signoff. The event view of the sequencer runs one analysis
# in a process, so a bench that needs several (an ac sweep at each limit
# level, say) runs one ngspice for each, in order and in one folder. The
# case.dat files that the runs write are kept, in order, as DECKNAME_1.dat,
# DECKNAME_2.dat and so on.

proc fail {message} {
    puts "Error: run_cases: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# The top netlist is read in without its own .include lines, because the
# leaf cells come from signoff's netlist, extracted where there is a layout.
proc top_netlist {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s} $line]} continue
        lappend lines $line
    }
    return [join $lines \n]
}

proc deck_body {deck root} {
    set folder [file dirname [file normalize $deck]]
    set top [file join $root spice hazwake_ldo.spice]
    set lines [split [read_text $deck] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set path [file normalize [file join $folder $path]]
            if {$path eq $top} {
                lappend body [top_netlist $path]
                continue
            }
            set line ".include $path"
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }
    return [list [lindex $lines 0] [join $body \n]]
}

if {[llength $argv] < 2} {
    puts stderr "usage: run_cases.tcl DECK CASE ..."
    exit 2
}
set deck [lindex $argv 0]
set cases [lrange $argv 1 end]
foreach case $cases {
    if {![regexp {^[A-Za-z_]\w*=[^,=\s]+(,[A-Za-z_]\w*=[^,=\s]+)*$} $case]} {
        fail "not NAME=VALUE,...: $case"
    }
}

set root [pwd]
set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd [environment SIGNOFF_VDD]
set vlogic [environment SIGNOFF_VLOGIC]
set cells [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
lassign [deck_body $deck $root] title body
set name [file rootname [file tail $deck]]
set ::env(ROOT) $root

cd $folder
set number 0
set written 0
foreach case $cases {
    incr number
    set path [file join $folder ${name}_case$number.sp]
    set channel [open $path w]
    puts $channel "$title, [string map {, {, }} $case]"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $cells"
    puts $channel $body
    puts $channel ".param vdd=$vdd vlogic=$vlogic"
    foreach assignment [split $case ,] {
        puts $channel ".param $assignment"
    }
    puts $channel ".end"
    close $channel

    file delete [file join $folder case.dat]
    set log [file join $folder ${name}_case$number.log]
    set status [catch {exec ngspice -b $path < /dev/null > $log 2>@1} message options]
    set text [read_text $log]
    if {$status} {
        puts $text
        fail "ngspice stopped in case $number ($case)"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line] || [regexp -nocase {timestep too small|simulation\(s\) aborted} $line]} {
            puts $text
            fail "case $number ($case): [string trim $line]"
        }
    }
    if {[file exists [file join $folder case.dat]]} {
        incr written
        file rename -force [file join $folder case.dat] [file join $folder ${name}_$written.dat]
    }
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure number_text]} {
            puts "$figure = $number_text"
        }
    }
}
