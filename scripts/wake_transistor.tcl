#!/usr/bin/env tclsh
# usage: tclsh scripts/wake_transistor.tcl ?OPTIONS?
#
# The wake bench at tt with the sequencer's transistor view in place of the
# event view, run outside signoff with scripts/blockrun.tcl and measured with
# scripts/post_wake.tcl. It takes tens of minutes, so it is not part of CI.
# OPTIONS, such as "method=trap", go on an .option line after the sign-off
# options. The figures go to build/wake_transistor.txt, or with options to
# build/wake_transistor_TAG.txt. WAKE_STEPS caps the run's time points
# (3,000,000 unless set), so the run's length does not hang on the load of
# the machine, and a run that reaches the cap fails.

set root [file normalize [file join [file dirname [info script]] ..]]
set options [join $argv]
set steps [expr {[info exists env(WAKE_STEPS)] ? $env(WAKE_STEPS) : 3000000}]
if {![string is integer -strict $steps] || $steps < 1} {
    puts stderr "wake_transistor: WAKE_STEPS must be a whole number of 1 or more"
    exit 1
}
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
if {![regsub {(?n)^tran } $text "stop after $steps\ntran " text]} {
    puts stderr "wake_transistor: benches/wake.sp has no tran line"
    exit 1
}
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
set channel [open $log]
set text [read $channel]
close $channel

# a run cut at the step cap ends without an error, so it is told apart here
set simulation [expr {$status ? {failed} : {complete}}]
if {[regexp -line {^\s*tran simulation interrupted} $text]} {
    set simulation "ended at $steps steps"
    set status 1
}
set lines [list "view = transistor" "options = $options" "steps = $steps" "simulation = $simulation"]
foreach line [split $text \n] {
    if {[string match -nocase "*too small*" $line]} {
        lappend lines "stop = [string trim [regsub {^.*(doAnalyses:)} $line {\1}]]"
    }
}

set env(SIGNOFF_DIR) $run
set env(SIGNOFF_VLOGIC) 1.2
catch {exec tclsh [file join $root scripts post_wake.tcl] 2>@1} figures
lappend lines {*}[split $figures \n]
set channel [open [file join $root build wake_$tag.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
exit $status
