package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-post-[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs a post script as signoff does, from the project root, and returns its
# exit code and output. An empty value in environment unsets that variable.
proc post {script folder arguments {environment {}}} {
    global root env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VLOGIC) 1.2
    set env(SIGNOFF_VDD) 1.8
    set env(SIGNOFF_CORNER) tt
    dict for {name value} $environment {
        if {$value eq ""} {
            unset env($name)
        } else {
            set env($name) $value
        }
    }

    set here [pwd]
    cd $root
    set channel [open |[list [info nameofexecutable] scripts/$script {*}$arguments 2>@1] r]
    set output [string trimright [read $channel] \n]
    set code [catch {close $channel} message options]
    cd $here
    array unset env SIGNOFF_*
    array set env $saved

    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    list $code $output
}

proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

# Writes loop_K.dat as ngspice does, for a loop gain of two poles and an
# adaptive return ratio of one pole.
proc write_loop {path gain p1 p2 ratio pole} {
    set channel [open $path w]
    puts $channel [format " %-17s %-17s %-17s %-17s %-17s" frequency loop_gain loop_gain ab_ratio ab_ratio]
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {10 ** ($k / 10.0)}]
        set denominator_real [expr {1 - ($f * $f) / ($p1 * $p2)}]
        set denominator_imag [expr {$f / $p1 + $f / $p2}]
        set d [expr {$denominator_real ** 2 + $denominator_imag ** 2}]
        set t_real [expr {$gain * $denominator_real / $d}]
        set t_imag [expr {-$gain * $denominator_imag / $d}]
        set r_d [expr {1 + ($f / $pole) ** 2}]
        set r_real [expr {$ratio / $r_d}]
        set r_imag [expr {-$ratio * $f / $pole / $r_d}]
        puts $channel [join [lmap x [list $f $t_real $t_imag $r_real $r_imag] {format "% .10e" $x}] "  "]
    }
    close $channel
}

# closed-form margin and crossover of a two-pole loop
proc two_pole {gain p1 p2} {
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($ugf / $p1) + atan($ugf / $p2)) * 45 / atan(1)}]
    list $margin [expr {$ugf / 1e3}]
}

# Figures printed as NAME = VALUE, in order, with numbers compared within a
# relative tolerance.
proc figures {output expected {tolerance 1e-4}} {
    set lines [split [string trim $output] \n]
    if {[llength $lines] != [llength $expected] / 2} {
        return "printed: $output"
    }
    foreach line $lines {name value} $expected {
        if {![regexp {^(\w+) = (\S+)$} $line -> printed_name printed_value] || $printed_name ne $name} {
            return "line: $line"
        }
        if {$value eq "failed" || $printed_value eq "failed"} {
            if {$value ne $printed_value} {
                return "line: $line, expected $value"
            }
        } elseif {abs($printed_value - $value) > $tolerance * max(abs($value), 1e-3)} {
            return "line: $line, expected $value"
        }
    }
    return ok
}

# wake

test post-wake {known answer from a hand-written wake.dat} -body {
    lassign [post post_wake.tcl [file join $cases wake_good] {}] code output
    list $code [figures $output {t_wake_us 43.4444 ready_margin_us 26.5556 iin_peak_ma 35}]
} -result {0 ok}

test post-wake-vlogic {EN timed at SIGNOFF_VLOGIC / 2} -body {
    lassign [post post_wake.tcl [file join $cases wake_good] {} {SIGNOFF_VLOGIC 0.96}] code output
    list $code [figures $output {t_wake_us 43.6444 ready_margin_us 25.5556 iin_peak_ma 35}]
} -result {0 ok}

test post-wake-last {--last-enable with a single EN edge gives the same figures} -body {
    lassign [post post_wake.tcl [file join $cases wake_good] --last-enable] code output
    list $code [figures $output {t_wake_us 43.4444 ready_margin_us 26.5556 iin_peak_ma 35}]
} -result {0 ok}

test post-wake-usage {an unknown argument fails} -body {
    post post_wake.tcl [file join $cases wake_good] --first
} -result {1 {Error: usage: post_wake.tcl ?--last-enable?}}

test post-wake-missing {a missing wake.dat fails} -body {
    post post_wake.tcl [folder nothing] {}
} -match glob -result {1 {Error: no file *wake.dat}}

test post-wake-empty {an empty wake.dat fails} -body {
    post post_wake.tcl [file join $cases wake_empty] {}
} -match glob -result {1 {Error: *wake.dat is empty}}

test post-wake-garbled {a garbled line fails} -body {
    post post_wake.tcl [file join $cases wake_garbled] {}
} -match glob -result {1 {Error: *line 9 is not numeric*}}

test post-wake-column {an absent READY column fails} -body {
    post post_wake.tcl [file join $cases wake_no_ready] {}
} -match glob -result {1 {Error: *has no column v(ready)*}}

test post-wake-environment {SIGNOFF_VLOGIC must be set} -body {
    post post_wake.tcl [file join $cases wake_good] {} {SIGNOFF_VLOGIC {}}
} -result {1 {Error: SIGNOFF_VLOGIC is not set}}

# step

test post-step {known answer from a hand-written step.dat} -body {
    lassign [post post_step.tcl [file join $cases step_good] 20u] code output
    list $code [figures $output {undershoot_mv 29}]
} -result {0 ok}

test post-step-outside {a step time outside the run prints failed} -body {
    post post_step.tcl [file join $cases step_good] 1u
} -result {0 {undershoot_mv = failed}}

test post-step-usage {the step time is required} -body {
    post post_step.tcl [file join $cases step_good] {}
} -result {1 {Error: usage: post_step.tcl STEP_TIME ?--capless CAPLESS_STEP CAPLESS_RETURN?}}

test post-step-missing {a missing step.dat fails} -body {
    post post_step.tcl [folder nothing] 20u
} -match glob -result {1 {Error: no file *step.dat}}

# loop

set loads [folder loads]
write_loop [file join $loads loop_1.dat] 1000 100 100e3 0.3 20e3
write_loop [file join $loads loop_2.dat] 3000 30 300e3 0.5 50e3
write_loop [file join $loads loop_3.dat] 0.5 100 100e3 0.4 20e3

test post-loop {figures for each load in load order} -body {
    lassign [two_pole 1000 100 100e3] margin_1 ugf_1
    lassign [two_pole 3000 30 300e3] margin_2 ugf_2
    lassign [post post_loop.tcl $loads 3] code output
    list $code [figures $output [list \
        pm_deg $margin_1 ugf_khz $ugf_1 ab_ratio_dc 0.3 ab_ratio_ugf [expr {0.3 / hypot(1, $ugf_1 / 20)}] \
        pm_deg $margin_2 ugf_khz $ugf_2 ab_ratio_dc 0.5 ab_ratio_ugf [expr {0.5 / hypot(1, $ugf_2 / 50)}] \
        pm_deg failed ugf_khz failed ab_ratio_dc 0.4 ab_ratio_ugf failed] 0.01]
} -result {0 ok}

test post-loop-missing {a missing load file prints no figure} -body {
    post post_loop.tcl $loads 4
} -match glob -result {1 {Error: no file *loop_4.dat}}

test post-loop-column {an absent adaptive ratio fails} -body {
    post post_loop.tcl [file join $cases loop_no_ab] 1
} -match glob -result {1 {Error: *has no column real(ab_ratio)*}}

test post-loop-usage {the load count is required} -body {
    post post_loop.tcl $loads 0
} -result {1 {Error: usage: post_loop.tcl LOAD_COUNT}}

# limit

# Writes limit_K.dat as the limit bench does, for a loop gain of two poles.
proc write_limit {path gain p1 p2} {
    set channel [open $path w]
    puts $channel [format " %-17s %-17s %-17s" frequency loop_gain loop_gain]
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {10 ** ($k / 10.0)}]
        set denominator_real [expr {1 - ($f * $f) / ($p1 * $p2)}]
        set denominator_imag [expr {$f / $p1 + $f / $p2}]
        set d [expr {$denominator_real ** 2 + $denominator_imag ** 2}]
        set t_real [expr {$gain * $denominator_real / $d}]
        set t_imag [expr {-$gain * $denominator_imag / $d}]
        puts $channel [join [lmap x [list $f $t_real $t_imag] {format "% .10e" $x}] "  "]
    }
    close $channel
}

set levels [folder levels]
write_limit [file join $levels limit_1.dat] 1000 100 100e3
write_limit [file join $levels limit_2.dat] 3000 30 300e3
set swapped [folder swapped]
write_limit [file join $swapped limit_1.dat] 3000 30 300e3
write_limit [file join $swapped limit_2.dat] 1000 100 100e3

test post-limit {inrush level first, then normal, in both orders} -body {
    lassign [two_pole 1000 100 100e3] margin_1 ugf_1
    lassign [two_pole 3000 30 300e3] margin_2 ugf_2
    lassign [post post_limit.tcl $levels {}] code output
    lassign [post post_limit.tcl $swapped {}] swapped_code swapped_output
    list $code [figures $output [list pm_deg $margin_1 ugf_khz $ugf_1 pm_deg $margin_2 ugf_khz $ugf_2] 0.01] \
        $swapped_code [figures $swapped_output [list pm_deg $margin_2 ugf_khz $ugf_2 pm_deg $margin_1 ugf_khz $ugf_1] 0.01]
} -result {0 ok 0 ok}

test post-limit-missing {a missing level file fails} -body {
    set one [folder one_level]
    write_limit [file join $one limit_1.dat] 1000 100 100e3
    post post_limit.tcl $one {}
} -match glob -result {1 {Error: no file *limit_2.dat}}

test post-limit-garbled {a garbled level file fails} -body {
    set bad [folder garbled_level]
    write_limit [file join $bad limit_1.dat] 1000 100 100e3
    file copy [file join $cases garbled.dat] [file join $bad limit_2.dat]
    lindex [post post_limit.tcl $bad {}] 0
} -result 1

# files written by ngspice itself

test post-ngspice {the scripts read what ngspice wrdata writes} -body {
    set run [folder ngspice]
    set here [pwd]
    cd $run
    set code [catch {exec ngspice -b [file join $cases wrdata.sp] > ngspice.log 2>@1}]
    cd $here
    lassign [post post_wake.tcl $run {}] wake_code wake_output
    lassign [post post_loop.tcl $run 1] loop_code loop_output
    lassign [two_pole 1000 100 100e3] margin ugf
    list $code $wake_code [figures $wake_output {t_wake_us 43.4444 ready_margin_us 26.5556 iin_peak_ma 35}] \
        $loop_code [figures $loop_output [list pm_deg $margin ugf_khz $ugf \
            ab_ratio_dc 0.5 ab_ratio_ugf [expr {0.5 / hypot(1, $ugf / 0.1)}]] 0.01]
} -result {0 0 ok 0 ok}

file delete -force $scratch
cleanupTests
