package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases layout]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-layout-[pid]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
file delete -force $scratch
file mkdir $scratch

# Writes boxes {LAYER DATATYPE X1 Y1 X2 Y2 ...} in the order given to NAME.gds.
proc draw {name boxes} {
    global scratch cases python
    set text [file join $scratch $name.txt]
    set gds [file join $scratch $name.gds]
    set channel [open $text w]
    foreach {layer datatype x1 y1 x2 y2} $boxes {
        puts $channel "$layer $datatype $x1 $y1 $x2 $y2"
    }
    close $channel
    exec $python [file join $cases draw_boxes.py] $text $gds
    return $gds
}

# Runs a rule script on a GDS: {exit code, output}.
proc rule {name gds} {
    global root python
    set channel [open |[list $python [file join $root scripts layout rule_$name.py] $gds 2>@1] r]
    set output [string trimright [read $channel] \n]
    set code [catch {close $channel} message options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    list $code $output
}

# a text file and a GDS cut short, both named .gds
proc garbled {} {
    global scratch
    set text [file join $scratch garbled.gds]
    set channel [open $text w]
    puts $channel "not a layout"
    close $channel
    set whole [draw whole [line 8 0 0 1 1]]
    set channel [open $whole rb]
    set bytes [read $channel]
    close $channel
    set cut [file join $scratch cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    list $text $cut
}

proc violations {output} {
    regexp -line {(\d+) violations$} $output -> count
    return $count
}

# layout pieces: N+ Activ, a contacted substrate tie, a metal line
proc n_plus {x y} {
    list 1 0 $x $y [expr {$x + 0.5}] [expr {$y + 0.5}]
}
proc tie {x y} {
    list 1 0 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}] \
        14 0 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 1.1}] [expr {$y + 1.1}] \
        6 0 [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 0.58}] [expr {$y + 0.58}]
}
proc line {layer x y width length} {
    list $layer 0 $x $y [expr {$x + $width}] [expr {$y + $length}]
}

# LU.b: the far edge of a 0.5 um N+ square lies 19 or 21 um from the tie

test lu_b-near {a tie 19 um from the far edge passes} -body {
    violations [lindex [rule lu_b [draw lu_near [concat [n_plus 0 0] [tie 19.0 0]]]] 1]
} -result 0
test lu_b-near-reversed {the same with the tie drawn first, on the other side} -body {
    violations [lindex [rule lu_b [draw lu_near_reversed [concat [tie -20.0 0] [n_plus 0 0]]]] 1]
} -result 0
test lu_b-far {a tie 21 um from the far edge fails, with the place} -body {
    rule lu_b [draw lu_far [concat [n_plus 0 0] [tie 21.0 0]]]
} -match glob -result {1 {LU.b: N+ at (0.000, 0.000; 0.500, 0.500) lies more than 20 um from a substrate tie*1 violations}}
test lu_b-far-reversed {the same with the tie drawn first, on the other side} -body {
    rule lu_b [draw lu_far_reversed [concat [tie -22.0 0] [n_plus 0 0]]]
} -match glob -result {1 {LU.b: N+ at (0.000, 0.000; 0.500, 0.500) lies more than 20 um from*1 violations}}
test lu_b-two {of two N+ areas at 19 and 21 um only the far one fails} -body {
    set output [lindex [rule lu_b [draw lu_two [concat [n_plus 0 0] [n_plus 2.0 30.0] [tie 19.0 0]]]] 1]
    list [violations $output] [regexp {N\+ at \(0.000, 0.000;} $output]
} -result {1 0}
test lu_b-two-reversed {the same drawn in the other order} -body {
    set output [lindex [rule lu_b [draw lu_two_reversed [concat [tie 19.0 0] [n_plus 2.0 30.0] [n_plus 0 0]]]] 1]
    list [violations $output] [regexp {N\+ at \(2.000, 30.000;} $output]
} -result {1 1}
test lu_b-diagonal-near {the reach is round: 19.8 um on the diagonal passes} -body {
    violations [lindex [rule lu_b [draw lu_diagonal_near [concat [n_plus 0 0] [tie 14.0 14.0]]]] 1]
} -result 0
test lu_b-diagonal-far {20.5 um on the diagonal fails} -body {
    violations [lindex [rule lu_b [draw lu_diagonal_far [concat [n_plus 0 0] [tie 14.5 14.5]]]] 1]
} -result 1
test lu_b-no-contact {P+ Activ without a contact is no tie} -body {
    violations [lindex [rule lu_b [draw lu_no_contact [concat [n_plus 0 0] [lrange [tie 5.0 0] 0 11]]]] 1]
} -result 1
test lu_b-well {N+ inside an n-well is not an N+ area of the rule} -body {
    rule lu_b [draw lu_well [concat [n_plus 0 0] {31 0 -1 -1 2 2}]]
} -match glob -result {0 {*no N+ area outside an n-well*0 violations}}
test lu_b-missing {a missing layout fails} -body {
    rule lu_b [file join $scratch nothing.gds]
} -match glob -result {2 {Error: no layout file *nothing.gds}}
test lu_b-garbled {a garbled or truncated layout fails} -body {
    lmap gds [garbled] {rule lu_b $gds}
} -match glob -result {{2 {Error: cannot read *garbled.gds*}} {2 {Error: cannot read *cut.gds*}}}

# wide-metal space, with the wide line first and then second, on the other side

test space-m1-under {Metal1 0.21 um beside a 0.5 um line fails, with the place} -body {
    rule wide_space [draw m1_under [concat [line 8 0 0 0.5 5] [line 8 0.71 0 0.2 5]]]
} -match glob -result {1 {M1.e: Metal1 space 0.210 um beside a line wider than 0.3 um * at (0.605, 2.500)*1 violations}}
test space-m1-under-reversed {the same drawn in the other order} -body {
    rule wide_space [draw m1_under_reversed [concat [line 8 -0.41 0 0.2 5] [line 8 0 0 0.5 5]]]
} -match glob -result {1 {M1.e: Metal1 space 0.210 um * at (-0.105, 2.500)*1 violations}}
test space-m1-over {Metal1 0.23 um beside a 0.5 um line passes} -body {
    list [violations [lindex [rule wide_space [draw m1_over [concat [line 8 0 0 0.5 5] [line 8 0.73 0 0.2 5]]]] 1]] \
        [violations [lindex [rule wide_space [draw m1_over_reversed [concat [line 8 -0.43 0 0.2 5] [line 8 0 0 0.5 5]]]] 1]]
} -result {0 0}
test space-m1-width {0.3 um lines are not wide, so 0.20 um passes, and 0.305 um lines are} -body {
    list [violations [lindex [rule wide_space [draw m1_width [concat [line 8 0 0 0.3 5] [line 8 0.5 0 0.3 5]]]] 1]] \
        [violations [lindex [rule wide_space [draw m1_wider [concat [line 8 0 0 0.305 5] [line 8 0.505 0 0.305 5]]]] 1]]
} -result {0 1}
test space-m1-run {a run of 0.9 um passes and one of 1.1 um fails} -body {
    list [violations [lindex [rule wide_space [draw m1_run_short [concat [line 8 0 0 0.5 5] [line 8 0.71 2 0.2 0.9]]]] 1]] \
        [violations [lindex [rule wide_space [draw m1_run_long [concat [line 8 0 0 0.5 5] [line 8 0.71 2 0.2 1.1]]]] 1]]
} -result {0 1}
test space-m2-under {Metal2 0.23 um beside a 0.5 um line fails} -body {
    rule wide_space [draw m2_under [concat [line 10 0 0 0.5 5] [line 10 0.73 0 0.2 5]]]
} -match glob -result {1 {M2.e: Metal2 space 0.230 um beside a line wider than 0.39 um * at (0.615, 2.500)*1 violations}}
test space-m2-under-reversed {the same drawn in the other order} -body {
    rule wide_space [draw m2_under_reversed [concat [line 10 -0.43 0 0.2 5] [line 10 0 0 0.5 5]]]
} -match glob -result {1 {M2.e: Metal2 space 0.230 um * at (-0.115, 2.500)*1 violations}}
test space-m2-over {Metal2 0.25 um beside a 0.5 um line passes} -body {
    list [violations [lindex [rule wide_space [draw m2_over [concat [line 10 0 0 0.5 5] [line 10 0.75 0 0.2 5]]]] 1]] \
        [violations [lindex [rule wide_space [draw m2_over_reversed [concat [line 10 -0.45 0 0.2 5] [line 10 0 0 0.5 5]]]] 1]]
} -result {0 0}
test space-m2-width {0.39 um lines are not wide, so 0.22 um passes, and 0.395 um lines are} -body {
    list [violations [lindex [rule wide_space [draw m2_width [concat [line 10 0 0 0.39 5] [line 10 0.61 0 0.39 5]]]] 1]] \
        [violations [lindex [rule wide_space [draw m2_wider [concat [line 10 0 0 0.395 5] [line 10 0.615 0 0.395 5]]]] 1]]
} -result {0 1}
test space-m3-under {Metal3 has the rule of Metal2} -body {
    rule wide_space [draw m3_under [concat [line 30 0 0 0.5 5] [line 30 0.73 0 0.2 5]]]
} -match glob -result {1 {M3.e: Metal3 space 0.230 um*1 violations}}
test space-m2-very-wide {0.55 um between two 11 um lines over 12 um fails, 0.65 um passes} -body {
    set under [rule wide_space [draw m2_f_under [concat [line 10 0 0 11 12] [line 10 11.55 0 11 12]]]]
    set over [rule wide_space [draw m2_f_over [concat [line 10 11.65 0 11 12] [line 10 0 0 11 12]]]]
    list [lindex $under 0] [regexp {^M2.f: Metal2 space 0.550 um} [lindex $under 1]] [lindex $over 0]
} -result {1 1 0}
test space-tm2 {TopMetal2 4.5 um beside a 6 um line over 60 um fails, 5.5 um passes} -body {
    set under [rule wide_space [draw tm2_under [concat [line 134 0 0 6 60] [line 134 10.5 0 6 60]]]]
    set over [rule wide_space [draw tm2_over [concat [line 134 11.5 0 6 60] [line 134 0 0 6 60]]]]
    list [lindex $under 0] [regexp {^TM2.bR: TopMetal2 space 4.500 um} [lindex $under 1]] [lindex $over 0]
} -result {1 1 0}
test space-two {two pairs at 0.21 and 0.19 um are both reported, in either order} -body {
    set pairs [list [line 8 0 0 0.5 5] [line 8 0.71 0 0.2 5] [line 8 0 10 0.5 5] [line 8 0.69 10 0.2 5]]
    set first [lindex [rule wide_space [draw m1_two [join $pairs]]] 1]
    set second [lindex [rule wide_space [draw m1_two_reversed [join [lreverse $pairs]]]] 1]
    lmap output [list $first $second] {
        list [violations $output] [regexp {space 0.210 um} $output] [regexp {space 0.190 um} $output]
    }
} -result {{2 1 1} {2 1 1}}
test space-missing {a missing layout fails} -body {
    rule wide_space [file join $scratch nothing.gds]
} -match glob -result {2 {Error: no layout file *nothing.gds}}
test space-garbled {a garbled or truncated layout fails} -body {
    lmap gds [garbled] {rule wide_space $gds}
} -match glob -result {{2 {Error: cannot read *garbled.gds*}} {2 {Error: cannot read *cut.gds*}}}

file delete -force $scratch
cleanupTests
