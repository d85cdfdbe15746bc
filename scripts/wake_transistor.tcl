#!/usr/bin/env tclsh
# usage: tclsh scripts/wake_transistor.tcl
#
# The wake bench at tt with the sequencer's transistor view in place of the
# event view, run outside signoff with scripts/blockrun.tcl and measured with
# scripts/post_wake.tcl. It takes tens of minutes, so it is not part of CI.
# The figures go to build/wake_transistor.txt.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build wake_transistor]
file mkdir $folder

set channel [open [file join $root benches wake.sp]]
set text [read $channel]
close $channel
if {![regsub {(?n)^\.include \.\./spice/hazwake_seq_event\.spice$} $text \
        ".include $root/build/hazwake_seq.spice" text]} {
    puts stderr "wake_transistor: benches/wake.sp does not include the event view"
    exit 1
}
regsub -all {(?n)^\.include ([^/\s]\S*)$} $text {.include $root/benches/\1} text
set text [string map [list {$root} $root] $text]
set deck [file join $folder wake.sp]
set channel [open $deck w]
puts -nonewline $channel $text
close $channel

set env(BLOCKRUN_TAG) transistor
set log [file join $folder run.log]
set status [catch {exec tclsh [file join $root scripts blockrun.tcl] tt $deck > $log 2>@1}]
set run [file join $root build blocks wake_tt_transistor]
set lines [list "view = transistor" "simulation = [expr {$status ? {failed} : {complete}}]"]
set channel [open $log]
foreach line [split [read $channel] \n] {
    if {[string match -nocase "*too small*" $line]} {
        lappend lines "stop = [string trim $line]"
    }
}
close $channel

set env(SIGNOFF_DIR) $run
set env(SIGNOFF_VLOGIC) 1.2
catch {exec tclsh [file join $root scripts post_wake.tcl] 2>@1} figures
lappend lines {*}[split $figures \n]
set channel [open [file join $root build wake_transistor.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
exit $status
