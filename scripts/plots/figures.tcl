# usage: tclsh scripts/plots/figures.tcl regulation|psrr|loop FILE ?TAG?
#
# Prints the figures that the datasheet's curves are read for, as
# name = number, with _TAG added to each name where TAG is given.

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

namespace eval plots {}

# rows of one leg of the regulation sweep, as lists of x and VOUT sorted by x
proc plots::leg {table number x_column} {
    set points {}
    foreach leg [dict get $table leg] x [dict get $table $x_column] vout [dict get $table v(vout)] {
        if {round($leg) == $number} {
            lappend points [list $x $vout]
        }
    }
    if {[llength $points] < 2} {
        error "leg $number has [llength $points] points"
    }
    set points [lsort -real -index 0 $points]
    set previous ""
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] <= $previous} {
            error "leg $number repeats $x_column [lindex $point 0]"
        }
        set previous [lindex $point 0]
    }
    list [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]
}

# VOUT at x, which must lie within the leg
proc plots::vout_at {leg x} {
    lassign $leg xs vouts
    if {$x < [lindex $xs 0] - 1e-9 || $x > [lindex $xs end] + 1e-9} {
        error "the leg spans [lindex $xs 0] to [lindex $xs end], not $x"
    }
    measure::value_at $xs $vouts $x
}

# mean load of a leg, which must hold within 1% of expected
proc plots::check_load {table number expected} {
    set loads {}
    foreach leg [dict get $table leg] load [dict get $table v(load)] {
        if {round($leg) == $number} {
            lappend loads $load
        }
    }
    foreach load $loads {
        if {abs($load - $expected) > 0.01 * $expected} {
            error "leg $number runs at [format %.4g $load] A, not $expected A"
        }
    }
}

# Load regulation is VOUT at 20 mA less VOUT at no load, at the first leg's
# VIN. Line regulation is VOUT at VIN 3.3 V less VOUT at 1.6 V, the
# specification's input range, on the legs at 20 mA (2) and 1 mA (3).
proc plots::regulation {path} {
    set table [measure::read_table $path {leg v(vin) v(vout) v(load)}]
    set load [leg $table 1 v(load)]
    check_load $table 2 20e-3
    check_load $table 3 1e-3
    set line_20ma [leg $table 2 v(vin)]
    set line_1ma [leg $table 3 v(vin)]
    dict create \
        load_regulation_mv [expr {([vout_at $load 20e-3] - [vout_at $load 0.0]) * 1e3}] \
        line_regulation_1ma_mv [expr {([vout_at $line_1ma 3.3] - [vout_at $line_1ma 1.6]) * 1e3}] \
        line_regulation_20ma_mv [expr {([vout_at $line_20ma 3.3] - [vout_at $line_20ma 1.6]) * 1e3}]
}

# rejection in dB at 10 kHz, interpolated on a log frequency scale
proc plots::psrr {path} {
    set table [measure::read_table $path {frequency rejection}]
    set frequency [dict get $table frequency]
    set rejection [dict get $table rejection]
    measure::check_lengths $frequency $rejection
    if {10e3 < [lindex $frequency 0] || 10e3 > [lindex $frequency end]} {
        error "$path does not span 10 kHz"
    }
    set logs [lmap f $frequency {expr {log10($f)}}]
    dict create psrr_10khz_db [measure::value_at $logs $rejection 4.0]
}

# crossover and phase margin of the main loop, from a loop_K.dat of the
# loop bench, which must cross unity gain
proc plots::loop {path} {
    set table [measure::read_table $path {frequency real(loop_gain) imag(loop_gain)}]
    set figures [measure::phase_margin {*}[lmap column {frequency real(loop_gain) imag(loop_gain)} {
        dict get $table $column}]]
    if {[dict get $figures pm_deg] eq "failed"} {
        error "$path: the loop gain does not fall through unity from above"
    }
    dict create ugf_khz [dict get $figures ugf_khz] pm_deg [dict get $figures pm_deg]
}

measure::main {
    if {[llength $argv] ni {2 3} || [lindex $argv 0] ni {regulation psrr loop}} {
        error "usage: figures.tcl regulation|psrr|loop FILE ?TAG?"
    }
    lassign $argv kind path tag
    if {$tag ne "" && ![regexp {^\w+$} $tag]} {
        error "tag must be a word: $tag"
    }
    set figures [plots::$kind $path]
    set suffix [expr {$tag eq "" ? "" : "_$tag"}]
    dict for {name value} $figures {
        puts "$name$suffix = [format %.6g $value]"
    }
}
