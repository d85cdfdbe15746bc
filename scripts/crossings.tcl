#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings.tcl ?CORES?
#
# Runs the macro's short benches once at the crossings of the specification's
# ranges that the locked corners leave out, with signoff sim on a copy of the
# configuration whose corners are replaced. Not part of CI. The figures go to
# build/crossings/ (spec/table.md and run.log).

set root [file normalize [file join [file dirname [info script]] ..]]
set cores [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set folder [file join $root build crossings]
file mkdir $folder

# name process vdd temp res/cap/hbt vlogic
set crossings {
    ss_hot            ss 1.6 85  wcs 1.08
    ff_cold_low_vin   ff 1.6 -40 bcs 1.32
    ss_cold_bcs       ss 1.6 -40 bcs 1.08
    ff_hot_wcs        ff 3.3 85  wcs 1.32
    ss_cold_vdd_high  ss 1.6 -40 wcs 1.32
    ff_hot_vdd_low    ff 3.3 85  bcs 1.08
}
set benches {accuracy limit psrr step dropout loop wake wake_vin_late short isolation powerdown powerup ls_powerup}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the locked corners and rows, these corners beside them, then the project's part
set limits [read_file [file join $root signoff hazwake_ldo.limits.toml]]
set config [read_file [file join $root signoff hazwake_ldo.toml]]
if {![regsub {(?n)^include = .*$} $config {} config]} {
    puts stderr "crossings: no include line in signoff/hazwake_ldo.toml"
    exit 1
}
set corners {}
set names {}
foreach {name process vdd temp passives vlogic} $crossings {
    lappend names $name
    append corners "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    if {$process ne "tt"} {
        append corners "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n"
    }
    append corners "params = {vlogic = $vlogic}\n\n"
}
set path [file join $folder hazwake_ldo.toml]
set channel [open $path w]
puts $channel "name = \"hazwake_ldo_crossings\"\n$limits\n$corners$config"
close $channel

set status [catch {exec signoff sim -j $cores --samples 0 --out [file join $folder run] \
    $path {*}$benches --corner [join $names ,] > [file join $folder run.log] 2>@1}]
puts [read_file [file join $folder run.log]]
exit $status
