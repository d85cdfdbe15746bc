package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-plots-[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs the figures script from the project root and returns its exit code
# and output.
proc figures_run {arguments} {
    global root
    set here [pwd]
    cd $root
    set channel [open |[list [info nameofexecutable] scripts/plots/figures.tcl {*}$arguments 2>@1] r]
    set output [string trimright [read $channel] \n]
    set code [catch {close $channel} message options]
    cd $here
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    list $code $output
}

# Compares NAME = VALUE lines, in order, within an absolute tolerance.
proc check {output expected {tolerance 1e-6}} {
    set lines [split [string trim $output] \n]
    if {[llength $lines] != [llength $expected] / 2} {
        return "printed: $output"
    }
    foreach line $lines {name value} $expected {
        if {![regexp {^(\w+) = (\S+)$} $line -> printed_name printed_value] || $printed_name ne $name} {
            return "line: $line"
        }
        if {abs($printed_value - $value) > $tolerance} {
            return "line: $line, expected $value"
        }
    }
    return ok
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc row {args} {
    return "[join [lmap x $args {format "% .10e" $x}] "  "]\n"
}

# regulation.dat as the regulation deck writes it: the load from 0 to 20 mA
# (leg 1) with VOUT falling 0.5 mV/mA, VIN 1.5 to 3.6 V at 20 mA (leg 2)
# rising 2 mV/V, and VIN 3.6 to 1.5 V at 1 mA (leg 3) rising 1 mV/V. The
# legs can be written in reverse, and extra rows sit between them.
proc regulation_text {args} {
    array set option {reverse 0 leg3 1 load3 1e-3 vin_top 3.6}
    array set option $args
    set text [format " %-17s %-17s %-17s %-17s %-17s\n" v-sweep leg v(vin) v(vout) v(load)]
    set k 0
    set loads {0 10e-6 30e-6 100e-6 300e-6 1e-3 2e-3 5e-3 9e-3 14e-3 20e-3}
    if {$option(reverse)} {
        set loads [lreverse $loads]
    }
    foreach load $loads {
        append text [row [incr k] 1 1.8 [expr {1.2 - 0.5 * $load}] $load]
    }
    append text [row [incr k] 0 1.65 1.19 20e-3]
    set vins {}
    for {set step 0} {1.5 + 0.05 * $step <= $option(vin_top) + 1e-9} {incr step} {
        lappend vins [expr {1.5 + 0.05 * $step}]
    }
    set up [expr {$option(reverse) ? [lreverse $vins] : $vins}]
    foreach vin $up {
        append text [row [incr k] 2 $vin [expr {1.19 + 2e-3 * ($vin - 1.5)}] 20e-3]
    }
    append text [row [incr k] 0 3.6 1.2 10e-3]
    if {$option(leg3)} {
        foreach vin [lreverse $up] {
            append text [row [incr k] 3 $vin [expr {1.2 + 1e-3 * ($vin - 1.5)}] $option(load3)]
        }
    }
    return $text
}

# regulation

test regulation {known answer} -body {
    lassign [figures_run [list regulation [write_file regulation.dat [regulation_text]]]] code output
    list $code [check $output {load_regulation_mv -10 line_regulation_1ma_mv 1.7 line_regulation_20ma_mv 3.4}]
} -result {0 ok}

test regulation-reverse {legs written in the other order give the same figures} -body {
    lassign [figures_run [list regulation [write_file reverse.dat [regulation_text reverse 1]]]] code output
    list $code [check $output {load_regulation_mv -10 line_regulation_1ma_mv 1.7 line_regulation_20ma_mv 3.4}]
} -result {0 ok}

test regulation-tag {a tag goes on every name} -body {
    lassign [figures_run [list regulation [write_file tagged.dat [regulation_text]] tt]] code output
    list $code [check $output {load_regulation_mv_tt -10 line_regulation_1ma_mv_tt 1.7 line_regulation_20ma_mv_tt 3.4}]
} -result {0 ok}

test regulation-leg {a missing leg fails} -body {
    figures_run [list regulation [write_file no_leg.dat [regulation_text leg3 0]]]
} -result {1 {Error: leg 3 has 0 points}}

test regulation-load {a line leg at another load fails} -body {
    figures_run [list regulation [write_file load.dat [regulation_text load3 2e-3]]]
} -result {1 {Error: leg 3 runs at 0.002 A, not 1e-3 A}}

test regulation-range {a line leg short of 3.3 V fails} -body {
    figures_run [list regulation [write_file short.dat [regulation_text vin_top 3.2]]]
} -match glob -result {1 {Error: the leg spans 1.5 to 3.2*, not 3.3}}

test regulation-missing {a missing file fails} -body {
    figures_run [list regulation [file join $scratch nothing.dat]]
} -match glob -result {1 {Error: no file *nothing.dat}}

test regulation-garbled {a garbled line fails} -body {
    set text [regulation_text]
    set lines [split $text \n]
    lset lines 5 "[lindex $lines 5] nan"
    figures_run [list regulation [write_file garbled.dat [join $lines \n]]]
} -match glob -result {1 {Error: *line 6 is not numeric*}}

test regulation-column {a missing load column fails} -body {
    set text [string map {v(load) v(iload)} [regulation_text]]
    figures_run [list regulation [write_file column.dat $text]]
} -match glob -result {1 {Error: *has no column v(load)*}}

# psrr

# psrr.dat with 10 points a decade from 150 Hz, so 10 kHz falls between
# points, and a rejection of 80 dB falling 20 dB a decade above 1 kHz
proc psrr_text {{top 1e7}} {
    set text [format " %-17s %-17s\n" frequency rejection]
    for {set k 0} {150 * 10 ** ($k / 10.0) <= $top} {incr k} {
        set f [expr {150 * 10 ** ($k / 10.0)}]
        append text [row $f [expr {$f < 1e3 ? 80.0 : 80 - 20 * log10($f / 1e3)}]]
    }
    return $text
}

test psrr {known answer between sweep points} -body {
    lassign [figures_run [list psrr [write_file psrr.dat [psrr_text]] load_1ma]] code output
    list $code [check $output {psrr_10khz_db_load_1ma 60}]
} -result {0 ok}

test psrr-range {a sweep that stops below 10 kHz fails} -body {
    figures_run [list psrr [write_file low.dat [psrr_text 9e3]]]
} -match glob -result {1 {Error: *low.dat does not span 10 kHz}}

test psrr-empty {an empty file fails} -body {
    figures_run [list psrr [write_file empty.dat ""]]
} -match glob -result {1 {Error: *empty.dat is empty}}

test psrr-usage {an unknown kind fails} -body {
    figures_run [list step [write_file usage.dat [psrr_text]]]
} -result {1 {Error: usage: figures.tcl regulation|psrr|loop FILE ?TAG?}}

test psrr-tag {a tag that is not a word fails} -body {
    figures_run [list psrr [write_file tag.dat [psrr_text]] "1 mA"]
} -result {1 {Error: tag must be a word: 1 mA}}

# loop

# loop_K.dat as the loop bench writes it, for a loop gain of two poles (Hz)
# with the sign given, and an adaptive return ratio of 0.1
proc loop_text {gain p1 p2 {sign 1}} {
    set text [format " %-17s %-17s %-17s %-17s %-17s\n" frequency loop_gain loop_gain ab_ratio ab_ratio]
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {10 * 10 ** ($k / 10.0)}]
        set real [expr {1 - ($f * $f) / ($p1 * $p2)}]
        set imag [expr {$f / $p1 + $f / $p2}]
        set d [expr {$real ** 2 + $imag ** 2}]
        append text [row $f [expr {$sign * $gain * $real / $d}] [expr {-$sign * $gain * $imag / $d}] 0.1 0]
    }
    return $text
}

# closed-form crossover (kHz) and margin of a two-pole loop
proc two_pole {gain p1 p2} {
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($ugf / $p1) + atan($ugf / $p2)) * 45 / atan(1)}]
    list [expr {$ugf / 1e3}] $margin
}

test loop {known answer of a two-pole loop} -body {
    lassign [two_pole 1000 100 100e3] ugf margin
    lassign [figures_run [list loop [write_file loop.dat [loop_text 1000 100 100e3]] 1ma]] code output
    list $code [check $output [list ugf_khz_1ma $ugf pm_deg_1ma $margin] 0.5] \
        [format %.0f $ugf] [format %.0f $margin]
} -result {0 ok 79 52}

test loop-margin {a loop with more margin reads more} -body {
    lassign [two_pole 300 100 300e3] ugf margin
    lassign [figures_run [list loop [write_file wide.dat [loop_text 300 100 300e3]]]] code output
    list $code [check $output [list ugf_khz $ugf pm_deg $margin] 0.5] [expr {$margin > 70}]
} -result {0 ok 1}

test loop-positive {a positive loop fails} -body {
    figures_run [list loop [write_file positive.dat [loop_text 1000 100 100e3 -1]]]
} -match glob -result {1 {Error: *positive.dat: the loop gain does not fall through unity from above}}

test loop-column {a file without the loop gain fails} -body {
    figures_run [list loop [write_file no_gain.dat [string map {loop_gain gain} [loop_text 1000 100 100e3]]]]
} -match glob -result {1 {Error: *has no column real(loop_gain)*}}

file delete -force $scratch
cleanupTests
