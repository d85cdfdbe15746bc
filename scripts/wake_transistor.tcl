#!/usr/bin/env tclsh
# usage: tclsh scripts/wake_transistor.tcl ?OPTIONS?
#
# The wake bench at tt with the sequencer's transistor view in place of the
# event view, run outside signoff with scripts/blockrun.tcl and measured with
# scripts/post_wake.tcl. It takes tens of minutes, so it is not part of CI.
# OPTIONS, such as "method=trap", go on an .option line after the sign-off
# options. The figures go to build/wake_transistor.txt, or with options to
# build/wake_transistor_TAG.txt.

set root [file normalize [file join [file dirname [info script]] ..]]
set options [join $argv]
set tag [expr {$options eq "" ? "transistor" : "transistor_[regsub -all {[^A-Za-z0-9]+} $options _]"}]
set folder [file join $root build wake_$tag]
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
if {$options ne ""} {
    regsub {(?n)^\.end\s*$} $text ".option $options\n.end" text
}
set deck [file join $folder wake.sp]
set channel [open $deck w]
puts -nonewline $channel $text
close $channel

set env(BLOCKRUN_TAG) $tag
set log [file join $folder run.log]
set status [catch {exec tclsh [file join $root scripts blockrun.tcl] tt $deck > $log 2>@1}]
set run [file join $root build blocks wake_tt_$tag]
set lines [list "view = transistor" "options = $options" "simulation = [expr {$status ? {failed} : {complete}}]"]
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
set channel [open [file join $root build wake_$tag.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
exit $status
