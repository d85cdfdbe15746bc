#!/usr/bin/env tclsh
# usage: tclsh scripts/wake_case.tcl NAME DECK ?PARAM=VALUE ...?
# Runs one wake-up case at tt with scripts/blockrun.tcl and measures it with
# scripts/post_wake.tcl. Figures go to build/cases/NAME.txt.

if {[llength $argv] < 2} {
    puts stderr "usage: wake_case.tcl NAME DECK ?PARAM=VALUE ...?"
    exit 2
}
set overrides [lassign $argv name deck]
set root [file normalize [file dirname [info script]]/..]
set deckname [file rootname [file tail $deck]]
set folder $root/build/blocks/${deckname}_tt_$name
file mkdir $root/build/cases $root/build/blocks
set out $root/build/cases/$name.txt

set env(BLOCKRUN_TAG) $name
set status [catch {exec tclsh $root/scripts/blockrun.tcl tt $deck {*}$overrides \
    > $folder.log 2>@1} message]
set lines [list "case = $name" "deck = $deck" "params = $overrides"]
if {$status} {
    lappend lines "simulation = failed"
    foreach line [split [exec cat $folder.log] \n] {
        if {[string match -nocase "*too small*" $line]} {
            lappend lines "stop = [string trim [regsub {^.*doAnalyses:} $line {}]]"
        }
    }
} else {
    lappend lines "simulation = complete"
}

set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_VLOGIC) 1.2
catch {exec tclsh $root/scripts/post_wake.tcl 2>@1} figures
lappend lines {*}[split $figures \n]

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
