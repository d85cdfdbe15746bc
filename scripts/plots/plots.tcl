#!/usr/bin/env tclsh
# usage: tclsh scripts/plots/plots.tcl ?wake|regulation|loop|psrr|dropout|capless_wake|capless_loop|capless_line|capless_release ...?
#
# Runs the benches behind the datasheet's curves, two simulations at a time,
# and draws each curve into doc/plots. Without arguments it draws them all.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

set config signoff/hazwake_ldo.toml
set out build/plots
set pictures doc/plots
set slots 2

# EN edge of the wake bench, set on every wake row so signoff runs one case
set enable_us 2.25
set wake_at [list --at rload=1.2k --at ten=${enable_us}u --at clock=1]
set capless_at [list --at capless=1 --at cout=100p]

# a bench that signoff runs, with its extracted pass array where it has one
proc signoff_job {name bench corner args} {
    list $name [list signoff sim $::config $bench --corner $corner -j 1 {*}$args --out $::out/$name]
}

# a deck of benches/plots run outside signoff, on the schematics
proc block_job {name deck corner tag args} {
    set data [file join build blocks [file rootname [file tail $deck]]_${corner}_$tag]
    file delete -force $data
    list $name [list env BLOCKRUN_TAG=$tag tclsh scripts/blockrun.tcl $corner $deck {*}$args]
}

proc jobs {figure} {
    switch $figure {
        wake {
            list [signoff_job wake_tt wake tt {*}$::wake_at] \
                [signoff_job wake_ss_cold wake ss_cold {*}$::wake_at] \
                [signoff_job wake_ff_hot wake ff_hot {*}$::wake_at]
        }
        regulation {
            list [block_job regulation benches/plots/regulation.sp tt plots]
        }
        loop {
            list [signoff_job loop_tt loop tt]
        }
        psrr {
            list [signoff_job psrr_tt psrr tt] \
                [block_job psrr_1ma benches/plots/psrr.sp tt plots_1ma iload=1m] \
                [block_job psrr_20ma benches/plots/psrr.sp tt plots_20ma iload=20m]
        }
        dropout {
            list [signoff_job dropout_ss_cold dropout ss_cold]
        }
        capless_wake {
            lmap corner {tt ss_cold ff_hot} {
                signoff_job capless_wake_$corner wake $corner {*}$::wake_at {*}$::capless_at
            }
        }
        capless_loop {
            list [signoff_job capless_loop_tt loop tt --at capless=1 --at cout=200p]
        }
        capless_line {
            list [signoff_job capless_line_tt line tt]
        }
        capless_release {
            list [signoff_job capless_release_tt release tt]
        }
        default {
            error "unknown figure $figure"
        }
    }
}

# scheduler

# signoff sim exits 1 when a row is missed; these runs draw their curves all
# the same, once signoff has finished them
set misses_allowed {capless_line_tt capless_release_tt}

proc finished {name} {
    regexp -line {^Not a sign-off\.} [read_text [file join $::out $name.log]]
}

proc launch {} {
    while {[dict size $::running] < $::slots && [llength $::queue]} {
        set ::queue [lassign $::queue job]
        lassign $job name command
        set log [open [file join $::out $name.log] w]
        set channel [open |[list {*}$command < /dev/null 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $name $channel $log]
        dict set ::running $name $channel
        dict set ::started $name [clock seconds]
        puts "started $name"
    }
    if {[dict size $::running] == 0} {
        set ::done 1
    }
}

proc collect {name channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set seconds [expr {[clock seconds] - [dict get $::started $name]}]
    if {[catch {close $channel}] && !($name in $::misses_allowed && [finished $name])} {
        dict set ::status $name failed
        puts "$name failed after $seconds s, see $::out/$name.log"
    } else {
        dict set ::status $name passed
        puts "finished $name in $seconds s"
    }
    dict unset ::running $name
    launch
}

# files and pictures

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc one_file {pattern} {
    set paths [glob -nocomplain -types f $pattern]
    if {[llength $paths] != 1} {
        error "[llength $paths] files match $pattern"
    }
    set path [lindex $paths 0]
    if {[file size $path] == 0} {
        error "$path is empty"
    }
    return $path
}

# gnuplot carries on past a missing file with a warning, so any message fails
proc draw {script assignments picture} {
    set part $picture.part
    set messages $::out/[file rootname [file tail $picture]].gnuplot.log
    file delete $part $picture
    if {[catch {exec gnuplot -e $assignments $script > $part 2> $messages}] || [file size $messages] > 0} {
        file delete $part
        error "gnuplot $script: [string trim [read_text $messages]]"
    }
    set size [file size $part]
    if {$size == 0 || $size >= 100000} {
        file delete $part
        error "$picture would be $size bytes"
    }
    file rename -force $part $picture
    puts "wrote $picture ($size bytes)"
}

proc one_folder {pattern} {
    set paths [glob -nocomplain -types d $pattern]
    if {[llength $paths] != 1} {
        error "[llength $paths] folders match $pattern"
    }
    lindex $paths 0
}

# loads 0, 1 mA and 20 mA are the first, fourth and ninth of the loop bench
proc draw_loop {folder picture} {
    set assignments {}
    foreach {name number} {no_load 1 load_1ma 4 load_20ma 9} {
        set data [one_file $folder/loop_$number.dat]
        lappend assignments "$name='$data'"
        figures loop $data [string map {no_load 0ma load_ {}} $name]
    }
    draw scripts/plots/loop.gp [join $assignments "; "] $picture
}

proc figures {kind path {tag ""}} {
    puts [exec tclsh scripts/plots/figures.tcl $kind $path {*}[expr {$tag eq "" ? {} : [list $tag]}]]
}

# the job's own printed figures, from a signoff sim or a block run log
proc show {name} {
    foreach line [split [read_text [file join $::out $name.log]] \n] {
        if {[regexp {^\w+ \S+.*: \w+=} $line] || [regexp {^\w+ = \S+$} $line]} {
            puts "$name: $line"
        }
    }
}

proc plot {figure} {
    switch $figure {
        wake {
            set corners {tt ss_cold ff_hot}
            set assignments "ten=$::enable_us"
            foreach corner $corners {
                append assignments "; $corner='[one_file $::out/wake_$corner/spec/wake/*/wake.dat]'"
                show wake_$corner
            }
            draw scripts/plots/wake_corners.gp $assignments $::pictures/wake_corners.png
        }
        regulation {
            set data [one_file build/blocks/regulation_tt_plots/regulation.dat]
            figures regulation $data
            draw scripts/plots/regulation.gp "datafile='$data'" $::pictures/regulation_tt.png
        }
        loop {
            show loop_tt
            draw_loop $::out/loop_tt/spec/loop/tt $::pictures/loop_tt.png
        }
        capless_loop {
            show capless_loop_tt
            draw_loop [one_folder $::out/capless_loop_tt/spec/loop/*] $::pictures/capless_loop_tt.png
        }
        capless_wake {
            set assignments "ten=$::enable_us; xmax=40"
            foreach corner {tt ss_cold ff_hot} {
                append assignments "; $corner='[one_file $::out/capless_wake_$corner/spec/wake/*/wake.dat]'"
                show capless_wake_$corner
            }
            draw scripts/plots/wake_corners.gp $assignments $::pictures/capless_wake_corners.png
        }
        capless_line {
            show capless_line_tt
            set folder $::out/capless_line_tt/spec/line/tt
            set assignments {}
            foreach {name number} {no_load 1 load_1ma 2 load_20ma 3} {
                lappend assignments "$name='[one_file $folder/line_$number.dat]'"
            }
            draw scripts/plots/capless_line.gp [join $assignments "; "] $::pictures/capless_line_tt.png
        }
        capless_release {
            show capless_release_tt
            set folder $::out/capless_release_tt/spec/release/tt
            draw scripts/plots/capless_release.gp [join [list "load_on='[one_file $folder/release_1.dat]'" \
                "release='[one_file $folder/release_2.dat]'"] "; "] $::pictures/capless_release_tt.png
        }
        psrr {
            show psrr_tt
            set extracted [one_file $::out/psrr_tt/spec/psrr/*/psrr.dat]
            set schematic_1ma [one_file build/blocks/psrr_tt_plots_1ma/psrr.dat]
            set schematic_20ma [one_file build/blocks/psrr_tt_plots_20ma/psrr.dat]
            figures psrr $extracted 20ma_extracted
            figures psrr $schematic_20ma 20ma_schematic
            figures psrr $schematic_1ma 1ma_schematic
            draw scripts/plots/psrr.gp [join [list "extracted_20ma='$extracted'" \
                "schematic_20ma='$schematic_20ma'" "schematic_1ma='$schematic_1ma'"] "; "] \
                $::pictures/psrr_tt.png
        }
        dropout {
            show dropout_ss_cold
            set data [one_file $::out/dropout_ss_cold/spec/dropout/ss_cold/dropout.dat]
            draw scripts/plots/dropout.gp "datafile='$data'" $::pictures/dropout_ss_cold.png
        }
    }
}

set chosen [expr {[llength $argv] ? $argv : {wake regulation loop psrr dropout capless_wake capless_loop capless_line capless_release}}]
file mkdir $out
set queue {}
set running [dict create]
set started [dict create]
set status [dict create]
foreach figure $chosen {
    if {[catch {jobs $figure} message]} {
        puts stderr "Error: $message"
        exit 2
    }
    dict set owners $figure [lmap job $message {lindex $job 0}]
    lappend queue {*}$message
}

launch
if {![info exists done]} {
    vwait done
}

set failures 0
foreach figure $chosen {
    set failed {}
    foreach name [dict get $owners $figure] {
        if {[dict get $status $name] ne "passed"} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        puts "Error: no $figure plot, because [join $failed {, }] failed"
        incr failures
        continue
    }
    if {[catch {plot $figure} message]} {
        puts "Error: $figure: $message"
        incr failures
    }
}
exit [expr {$failures > 0}]
