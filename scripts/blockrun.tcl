#!/usr/bin/env tclsh
# Runs a block bench outside signoff at one of the locked corners.
# usage: tclsh scripts/blockrun.tcl CORNER DECK ?PARAM=VALUE ...?

set corners {
    tt      {process tt vdd 1.8 temp 27  res typ cap typ hbt typ vlogic 1.2}
    ss_cold {process ss vdd 1.6 temp -40 res wcs cap wcs hbt wcs vlogic 1.08}
    ff_hot  {process ff vdd 3.3 temp 85  res bcs cap bcs hbt bcs vlogic 1.32}
}

if {[llength $argv] < 2} {
    puts stderr "usage: blockrun.tcl CORNER DECK ?PARAM=VALUE ...?"
    exit 2
}
lassign $argv corner deck
set overrides [lrange $argv 2 end]
if {![dict exists $corners $corner]} {
    puts stderr "unknown corner $corner"
    exit 2
}
if {![file readable $deck]} {
    puts stderr "no deck $deck"
    exit 2
}
set c [dict get $corners $corner]
set root [file normalize [file dirname [info script]]/..]
set pdk $::env(PDK_ROOT)/ihp-sg13g2
set models $pdk/libs.tech/ngspice/models
set process [dict get $c process]
set dio [expr {$process in {ss ff} ? "dio_$process" : "dio_tt"}]

# the simulator options of the sign-off configuration, so block runs match it
proc spice_options {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^options\s*=\s*"([^"]*)"} $text -> options]} {
        puts stderr "no spice options in $path"
        exit 2
    }
    return $options
}

# BLOCKRUN_SEED=N draws mismatch sample N from the kit's statistical sections
set seed 1
set statistical ""
if {[info exists env(BLOCKRUN_SEED)] && $env(BLOCKRUN_SEED) ne ""} {
    set seed $env(BLOCKRUN_SEED)
    if {![string is integer -strict $seed] || $seed < 1} {
        puts stderr "BLOCKRUN_SEED must be a whole number of 1 or more"
        exit 2
    }
    set statistical _mismatch
}

set header [list \
    ".lib $models/cornerMOSlv.lib mos_$process$statistical" \
    ".lib $models/cornerMOShv.lib mos_$process$statistical" \
    ".lib $models/cornerRES.lib res_[dict get $c res]$statistical" \
    ".lib $models/cornerCAP.lib cap_[dict get $c cap]$statistical" \
    ".lib $models/cornerHBT.lib hbt_[dict get $c hbt]$statistical" \
    ".lib $models/cornerDIO.lib $dio" \
    ".include $models/sg13g2_bondpad.lib" \
    ".include $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    ".option seed=$seed" \
    ".option [spice_options $root/signoff/hazwake_ldo.toml]" \
    ".temp [dict get $c temp]"]

set params [list ".param vdd=[dict get $c vdd]" ".param vlogic=[dict get $c vlogic]"]
foreach item $overrides {
    lassign [split $item =] name value
    lappend params ".param $name=$value"
}

set name [file rootname [file tail $deck]]
set folder $root/build/blocks/${name}_$corner
if {[info exists env(BLOCKRUN_TAG)] && $env(BLOCKRUN_TAG) ne ""} {
    append folder _$env(BLOCKRUN_TAG)
}
file mkdir $folder

set init [open $folder/.spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach osdi [lsort [glob $pdk/libs.tech/ngspice/osdi/*.osdi]] {
    puts $init "osdi $osdi"
}
close $init

# the deck's own .param lines come first, so the corner's win
set in [open $deck]
set lines [split [read $in] \n]
close $in
set out [open $folder/$name.sp w]
puts $out [lindex $lines 0]
puts $out [join $header \n]
set deckdir [file dirname [file normalize $deck]]
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
    if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?} $line -> head path] && [file pathtype $path] eq "relative"} {
        set line "$head[file normalize $deckdir/$path]"
    }
    puts $out $line
}
puts $out [join $params \n]
puts $out ".end"
close $out

cd $folder
set env(SPICE_USERINIT_DIR) $folder
set env(ROOT) $root
set status [catch {exec ngspice -b $name.sp >@ stdout 2>@ stderr} message]
if {$status} {
    puts stderr $message
    exit 1
}
