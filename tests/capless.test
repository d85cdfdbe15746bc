package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts measure_capless.tcl]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-capless-[pid]]
file delete -force $scratch
file mkdir $scratch

# waveform builders

proc timeline {step end} {
    set count [expr {round($end / $step)}]
    set times {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$k * $end / $count}]
    }
    return $times
}

proc pwl {points times} {
    set point_times {}
    set point_values {}
    foreach {t v} $points {
        lappend point_times $t
        lappend point_values $v
    }
    lmap t $times {measure::value_at $point_times $point_values $t}
}

proc near {value expected tolerance} {
    if {$value eq "failed"} {
        return failed
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# Writes columns as ngspice wrdata does with wr_singlescale and wr_vecnames.
proc write_table {path names columns} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-18s $name}] " "]"
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k} {
        puts $channel " [join [lmap column $columns {format "% .10e" [lindex $column $k]}] "  "]"
    }
    close $channel
}

# Runs a script as signoff runs a post script and returns its exit code and
# output. An empty value in environment unsets that variable.
proc post {script folder arguments {environment {}}} {
    global root env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VLOGIC) 1.2
    set env(SIGNOFF_VDD) 1.8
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

# A capless wake-up: EN crosses 0.6 V at 2 us, VOUT rises from 3 us to a
# 25 mV peak at 6 us and falls through 1.212 V at 6.25 us, a release bump
# to 1.211 V stays inside the band, READY crosses 0.6 V at 22 us. A 9 mA
# spike before EN must not count. The strap shifter follows EN in 0.5 us.
set times [timeline 0.02e-6 40e-6]
set en [pwl {0 0 1.999e-6 0 2.001e-6 1.2 1 1.2} $times]
set vout [pwl {0 0 3e-6 0 6e-6 1.225 6.5e-6 1.199 9e-6 1.2 17.9e-6 1.2 18e-6 1.211 18.5e-6 1.2 1 1.2} $times]
set ready [pwl {0 0 21.99e-6 0 22.01e-6 1.2 1 1.2} $times]
set iin [pwl {0 1e-6 0.9e-6 1e-6 1e-6 9e-3 1.1e-6 1e-6 2e-6 1e-6 3e-6 4.5e-3 4e-6 2e-3 1 2e-3} $times]
set strap [pwl {0 0 2e-6 0 2.5e-6 1.8 1 1.8} $times]

test peak-after {highest value after the start, each order of two peaks} -body {
    set first [pwl {0 0 10e-6 1.25 12e-6 1.2 20e-6 1.23 22e-6 1.2 1 1.2} $times]
    set second [pwl {0 0 10e-6 1.23 12e-6 1.2 20e-6 1.25 22e-6 1.2 1 1.2} $times]
    list [near [capless::peak_after $times $first 2e-6] 1.25 1e-9] \
        [near [capless::peak_after $times $second 2e-6] 1.25 1e-9]
} -result {ok ok}

test peak-after-start {a peak before the start is left out, and the start is interpolated} -body {
    set early [pwl {0 0 1e-6 1.3 1.5e-6 0 10e-6 1.22 12e-6 1.2 1 1.2} $times]
    list [near [capless::peak_after $times $early 2e-6] 1.22 1e-9] \
        [near [capless::peak_after $times $early 1.01e-6] 1.274 1e-3]
} -result {ok ok}

test peak-after-late {a start after the run fails} -body {
    capless::peak_after $times $vout 50e-6
} -returnCodes error -result {peak_after: 50e-6 is after the run}

test wake {known figures of a capless wake-up} -body {
    set figures [capless::wake $times $en $vout $ready $iin $strap 1.2 1.8]
    lmap {name expected tolerance} {
        t_wake_us 4.25 1e-6 ready_margin_us 15.75 1e-6 iin_peak_ma 4.5 1e-6
        vout_peak_v 1.225 1e-9 ready_time_us 20.0 1e-6 vout_settled_v 1.2 1e-9
    } {near [dict get $figures $name] $expected $tolerance}
} -result {ok ok ok ok ok ok}

test wake-ready-edges {only READY's rising edge after EN counts} -body {
    set glitch [pwl {0 0 1e-6 0 1.02e-6 1.2 1.5e-6 1.2 1.52e-6 0 21.99e-6 0 22.01e-6 1.2 1 1.2} $times]
    set falling [pwl {0 0 21.99e-6 0 22.01e-6 1.2 30e-6 1.2 30.02e-6 0 1 0} $times]
    list [near [dict get [capless::wake $times $en $vout $glitch $iin $strap 1.2 1.8] ready_time_us] 20.0 1e-6] \
        [near [dict get [capless::wake $times $en $vout $falling $iin $strap 1.2 1.8] ready_time_us] 20.0 1e-6]
} -result {ok ok}

test wake-ready-early {READY ahead of VOUT gives a negative margin and its own time} -body {
    set early [pwl {0 0 4.99e-6 0 5.01e-6 1.2 1 1.2} $times]
    set figures [capless::wake $times $en $vout $early $iin $strap 1.2 1.8]
    list [near [dict get $figures ready_margin_us] -1.25 1e-6] [near [dict get $figures ready_time_us] 3.0 1e-6]
} -result {ok ok}

test wake-no-ready {READY that never rises prints failed} -body {
    set never [lrepeat [llength $times] 0.0]
    set figures [capless::wake $times $en $vout $never $iin $strap 1.2 1.8]
    list [dict get $figures ready_time_us] [dict get $figures ready_margin_us] \
        [near [dict get $figures vout_peak_v] 1.225 1e-9]
} -result {failed failed ok}

test wake-unsettled {VOUT still moving at the end prints failed for the settled figures} -body {
    set ramp [pwl {0 0 3e-6 0 40e-6 1.2} $times]
    set figures [capless::wake $times $en $ramp $ready $iin $strap 1.2 1.8]
    list [dict get $figures t_wake_us] [dict get $figures vout_settled_v] \
        [near [dict get $figures vout_peak_v] 1.2 1e-9] [near [dict get $figures ready_time_us] 20.0 1e-6]
} -result {failed failed ok ok}

test wake-no-enable {no EN edge prints failed} -body {
    set low [lrepeat [llength $times] 0.0]
    set figures [capless::wake $times $low $vout $ready $iin $strap 1.2 1.8]
    list [dict get $figures t_wake_us] [dict get $figures vout_peak_v] [dict get $figures ready_time_us]
} -result {failed failed failed}

test wake-charged {VOUT that is not discharged at EN fails} -body {
    set charged [pwl {0 0.05 3e-6 0.05 6e-6 1.225 8e-6 1.21 9e-6 1.2 1 1.2} $times]
    capless::wake $times $en $charged $ready $iin $strap 1.2 1.8
} -returnCodes error -result {VOUT is not discharged at EN (0.05 V)}

test wake-strap-low {a strap shifter that stays low fails} -body {
    set low [lrepeat [llength $times] 0.0]
    capless::wake $times $en $vout $ready $iin $low 1.2 1.8
} -returnCodes error -match glob -result {the capless strap is low after EN*}

test wake-strap-early {a strap shifter that is high before EN fails} -body {
    set high [lrepeat [llength $times] 1.8]
    capless::wake $times $en $vout $ready $iin $high 1.2 1.8
} -returnCodes error -match glob -result {the capless strap is high before EN*}

test wake-strap-late {a strap shifter that drops in the run fails} -body {
    set drop [pwl {0 0 2e-6 0 2.5e-6 1.8 30e-6 1.8 30.001e-6 0.9 1 0.9} $times]
    capless::wake $times $en $vout $ready $iin $drop 1.2 1.8
} -returnCodes error -result {the capless strap is low after EN (0.9 V at 3e-05 s)}

test check-settled {a settled VOUT inside the window passes, either side outside fails} -body {
    lmap settled {1.2 1.153 1.247 1.151 1.249} {
        catch {capless::check_settled [dict create vout_settled_v $settled] 1.152 1.248}
    }
} -result {0 0 0 1 1}

test check-settled-unsettled {an output that never settled fails the check} -body {
    capless::check_settled [dict create vout_settled_v failed] 1.152 1.248
} -returnCodes error -result {VOUT has not settled at the end of the run}

# wake post script in the capless mode

set columns {time v(en) v(vout) v(ready) iin v(xdut.xcore.gate) v(xdut.xcore.cl_hv)}
set gate [lrepeat [llength $times] 0.5]
set wake [folder wake_capless]
write_table [file join $wake wake.dat] $columns [list $times $en $vout $ready $iin $gate $strap]

test post-wake-capless {SIGNOFF_CAPLESS adds the capless figures} -body {
    post post_wake.tcl $wake {} {SIGNOFF_CAPLESS 1.0}
} -result {0 {t_wake_us = 4.25
ready_margin_us = 15.75
iin_peak_ma = 4.5
vout_peak_v = 1.225
ready_time_us = 20
vout_settled_v = 1.2}}

test post-wake-strap-off {SIGNOFF_CAPLESS 0 prints the 1 uF figures alone} -body {
    post post_wake.tcl $wake {} {SIGNOFF_CAPLESS 0}
} -result {0 {t_wake_us = 4.25
ready_margin_us = 15.75
iin_peak_ma = 4.5}}

test post-wake-settled-low {a settled VOUT under 1.152 V prints the figures, then fails} -body {
    set low [folder wake_settled_low]
    set sagging [lmap v $vout {expr {$v * 0.955}}]
    write_table [file join $low wake.dat] $columns [list $times $en $sagging $ready $iin $gate $strap]
    lassign [post post_wake.tcl $low {} {SIGNOFF_CAPLESS 1}] code output
    list $code [lindex [split $output \n] 5] [lindex [split $output \n] end]
} -result {1 {vout_settled_v = 1.146} {Error: settled VOUT 1.1460 V is outside 1.152 to 1.248 V}}

test post-wake-settled-high {a settled VOUT over 1.248 V fails} -body {
    set high [folder wake_settled_high]
    set rising [lmap v $vout {expr {$v * 1.045}}]
    write_table [file join $high wake.dat] $columns [list $times $en $rising $ready $iin $gate $strap]
    lassign [post post_wake.tcl $high {} {SIGNOFF_CAPLESS 1}] code output
    list $code [lindex [split $output \n] end]
} -result {1 {Error: settled VOUT 1.2540 V is outside 1.152 to 1.248 V}}

test post-wake-unsettled {a VOUT still moving at the end fails the capless run} -body {
    set moving [folder wake_moving]
    set ramp [pwl {0 0 3e-6 0 40e-6 1.2} $times]
    write_table [file join $moving wake.dat] $columns [list $times $en $ramp $ready $iin $gate $strap]
    lassign [post post_wake.tcl $moving {} {SIGNOFF_CAPLESS 1}] code output
    list $code [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {1 {t_wake_us = failed} {Error: VOUT has not settled at the end of the run}}

test post-wake-capless-strap {a strap shifter that does not follow fails the capless figures} -body {
    set off [folder wake_strap_off]
    write_table [file join $off wake.dat] $columns \
        [list $times $en $vout $ready $iin $gate [lrepeat [llength $times] 0.0]]
    post post_wake.tcl $off {} {SIGNOFF_CAPLESS 1}
} -match glob -result {1 {Error: the capless strap is low after EN*}}

test post-wake-capless-column {a wake.dat without the strap shifter's output fails in the capless mode} -body {
    post post_wake.tcl [file join $cases wake_good] {} {SIGNOFF_CAPLESS 1}
} -match glob -result {1 {Error: *has no column v(xdut.xcore.cl_hv)*}}

test post-wake-capless-missing {a missing wake.dat fails in the capless mode} -body {
    post post_wake.tcl [folder nothing] {} {SIGNOFF_CAPLESS 1}
} -match glob -result {1 {Error: no file *wake.dat}}

test post-wake-capless-garbled {a garbled line fails in the capless mode} -body {
    set bad [folder wake_garbled]
    set channel [open [file join $wake wake.dat]]
    set text [read $channel]
    close $channel
    set channel [open [file join $bad wake.dat] w]
    puts -nonewline $channel [regsub {1\.2000000000e\+00} $text {1.2000#00000e+00}]
    close $channel
    post post_wake.tcl $bad {} {SIGNOFF_CAPLESS 1}
} -match glob -result {1 {Error: *wake.dat line * is not numeric*}}

test post-wake-capless-strap-value {a SIGNOFF_CAPLESS that is not a number fails} -body {
    post post_wake.tcl $wake {} {SIGNOFF_CAPLESS high}
} -result {1 {Error: not a number: high}}

test post-wake-capless-vdd {the capless mode needs SIGNOFF_VDD} -body {
    post post_wake.tcl $wake {} {SIGNOFF_CAPLESS 1 SIGNOFF_VDD {}}
} -result {1 {Error: SIGNOFF_VDD is not set}}

# ringing after a load step

# VOUT after a step at 1 us: a 1 MHz ring of 5 mV times exp(-decay t) sin(wt),
# whose lobes fall by ratio each, below the final 1.2 V first for a step up
# (sign -1). The first lobe is 2.94 mV at ratio 0.3 and 3.46 mV at 0.45.
proc ring {times ratio {sign -1} {frequency 1e6}} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2 * $pi * $frequency}]
    set decay [expr {-log($ratio) * $omega / $pi}]
    lmap t $times {
        if {$t <= 1e-6} {
            expr {1.2}
        } else {
            set s [expr {$t - 1e-6}]
            expr {1.2 + $sign * 5e-3 * exp(-$decay * $s) * sin($omega * $s)}
        }
    }
}

set ring_times [timeline 2e-9 12e-6]

test ringing {known ratio of successive lobes, and a ratio over 0.5} -body {
    list [near [dict get [capless::ringing $ring_times [ring $ring_times 0.3] 1e-6] ratio] 0.3 0.01] \
        [near [dict get [capless::ringing $ring_times [ring $ring_times 0.7] 1e-6] ratio] 0.7 0.01]
} -result {ok ok}

test ringing-sign {a step up undershoots first, a step down overshoots, with one ratio} -body {
    set up [capless::ringing $ring_times [ring $ring_times 0.3 -1] 1e-6]
    set down [capless::ringing $ring_times [ring $ring_times 0.3 1] 1e-6]
    list [near [lindex [dict get $up peaks] 0] -2.94e-3 0.02e-3] [near [lindex [dict get $down peaks] 0] 2.94e-3 0.02e-3] \
        [near [dict get $down ratio] [dict get $up ratio] 1e-9]
} -result {ok ok ok}

test ringing-growing {a ring that grows gives a ratio over 1} -body {
    set short [timeline 2e-9 6e-6]
    expr {[dict get [capless::ringing $short [ring $short 1.5] 1e-6] ratio] > 1.2}
} -result 1

test ringing-damped {a recovery without a second lobe gives 0} -body {
    set recovery [lmap t $ring_times {
        expr {$t <= 1e-6 ? 1.2 : 1.2 - 5e-3 * ($t - 1e-6) / 0.3e-6 * exp(1 - ($t - 1e-6) / 0.3e-6)}
    }]
    dict get [capless::ringing $ring_times $recovery 1e-6] ratio
} -result 0.0

test ringing-chatter {a 10 uV ripple on the settled output does not count} -body {
    set pi [expr {acos(-1.0)}]
    set noisy [lmap t $ring_times v [ring $ring_times 0.3] {expr {$v + 1e-5 * sin(2 * $pi * 50e6 * $t)}}]
    near [dict get [capless::ringing $ring_times $noisy 1e-6] ratio] 0.3 0.04
} -result ok

test ringing-offset {the load regulation's offset before the step is no lobe} -body {
    set shifted [lmap t $ring_times v [ring $ring_times 0.3] {expr {$t <= 1e-6 ? $v + 2e-4 : $v}}]
    set first [capless::ringing $ring_times $shifted 1e-6]
    list [near [dict get $first ratio] 0.3 0.01] [near [lindex [dict get $first peaks] 0] -2.94e-3 0.02e-3]
} -result {ok ok}

test ringing-step-outside {a step outside the run fails} -body {
    capless::ringing $ring_times [ring $ring_times 0.3] 20e-6
} -returnCodes error -result {ringing: the step at 20e-6 s is outside the run}

test ringing-flat {an output that does not move fails} -body {
    capless::ringing $ring_times [lrepeat [llength $ring_times] 1.2] 1e-6
} -returnCodes error -result {ringing: VOUT does not move after the step}

# ringing post script

proc ringing_folder {name ratios} {
    set path [folder $name]
    set k 0
    foreach ratio $ratios {
        incr k
        write_table [file join $path ringing_$k.dat] {time v(vout)} [list $::ring_times [ring $::ring_times $ratio]]
    }
    return $path
}

test post-ringing-worst {the worst case of two is printed, in each order} -body {
    set first [post post_ringing.tcl [ringing_folder ringing_low_high {0.2 0.45}] {2 1u}]
    set second [post post_ringing.tcl [ringing_folder ringing_high_low {0.45 0.2}] {2 1u}]
    list [lindex $first 0] [regexp -inline -line {^ringing_(?:ratio|case) = .*$} [lindex $first 1]] \
        [regexp -all -inline -line {^ringing_(?:ratio|case) = .*$} [lindex $second 1]]
} -result {0 {{ringing_ratio = 0.45}} {{ringing_ratio = 0.45} {ringing_case = 1}}}

test post-ringing-first {the worst case's first lobe is printed in mV with its sign} -body {
    set output [lindex [post post_ringing.tcl [ringing_folder ringing_first {0.2 0.45}] {2 1u}] 1]
    regexp -line {^ringing_first_mv = (\S+)$} $output -> first
    list [regexp -line {^ringing_case = 2$} $output] [near $first -3.46 0.02]
} -result {1 ok}

test post-ringing-missing {a missing case fails} -body {
    post post_ringing.tcl [ringing_folder ringing_short {0.2 0.3}] {3 1u}
} -match glob -result {1 {Error: no file *ringing_3.dat}}

test post-ringing-garbled {a garbled line fails} -body {
    set bad [ringing_folder ringing_garbled {0.2}]
    set channel [open [file join $bad ringing_1.dat]]
    set text [read $channel]
    close $channel
    set channel [open [file join $bad ringing_1.dat] w]
    puts -nonewline $channel [regsub {1\.2000000000e\+00} $text {1.2000#00000e+00}]
    close $channel
    post post_ringing.tcl $bad {1 1u}
} -match glob -result {1 {Error: *ringing_1.dat line * is not numeric*}}

test post-ringing-usage {a missing step time fails} -body {
    post post_ringing.tcl [folder ringing_usage] {2}
} -result {1 {Error: usage: post_ringing.tcl CASE_COUNT STEP_TIME}}

# capless load step and back, READY through it

# VOUT at 1.2 V dips 40 mV 0.5 us after the step at 120 us and rises 55 mV
# 0.4 us after the return at 140 us; READY stays high
set step_times [timeline 10e-9 160e-6]
set step_vout [pwl {0 1.2 120e-6 1.2 120.5e-6 1.16 122e-6 1.199 140e-6 1.199 140.4e-6 1.254 142e-6 1.2 1 1.2} $step_times]
set step_ready [lrepeat [llength $step_times] 1.2]

test overshoot {known overshoot, against the level before the return} -body {
    list [near [capless::overshoot $step_times $step_vout 140e-6] 55.0 1e-6] \
        [near [capless::overshoot $step_times [lmap v $step_vout {expr {2.4 - $v}}] 140e-6] 0.0 1e-6]
} -result {ok ok}

test overshoot-outside {a return outside the run fails} -body {
    capless::overshoot $step_times $step_vout 170e-6
} -returnCodes error -result {overshoot: the return at 170e-6 s is outside the run}

test ready-held {READY held, and a dip to 0.3 V after the step} -body {
    set dip [pwl {0 1.2 125e-6 1.2 125.1e-6 0.3 126e-6 0.3 126.1e-6 1.2 1 1.2} $step_times]
    set early [pwl {0 1.2 100e-6 1.2 100.1e-6 0.3 101e-6 0.3 101.1e-6 1.2 1 1.2} $step_times]
    list [near [capless::ready_held $step_times $step_ready 120e-6 1.2] 100.0 1e-9] \
        [near [capless::ready_held $step_times $dip 120e-6 1.2] 25.0 1e-9] \
        [near [capless::ready_held $step_times $early 120e-6 1.2] 100.0 1e-9]
} -result {ok ok ok}

test ready-held-low {READY low at the step fails} -body {
    set late [pwl {0 0 130e-6 0 130.1e-6 1.2 1 1.2} $step_times]
    capless::ready_held $step_times $late 120e-6 1.2
} -returnCodes error -result {READY is not high before the step (0 V)}

set step_folder [folder step_capless]
write_table [file join $step_folder step.dat] {time v(vout) v(ready)} [list $step_times $step_vout $step_ready]

test post-step-capless {SIGNOFF_CAPLESS adds overshoot and READY at the capless step times} -body {
    post post_step.tcl $step_folder {20u --capless 120u 140u} {SIGNOFF_CAPLESS 1}
} -result {0 {undershoot_mv = 40
overshoot_mv = 55
ready_min_pct = 100}}

test post-step-capless-times {the capless mode needs its step times} -body {
    post post_step.tcl $step_folder {20u} {SIGNOFF_CAPLESS 1}
} -result {1 {Error: the capless mode needs --capless CAPLESS_STEP CAPLESS_RETURN}}

test post-step-capless-ready-column {a step.dat without READY fails in the capless mode} -body {
    set bare [folder step_bare]
    write_table [file join $bare step.dat] {time v(vout)} [list $step_times $step_vout]
    post post_step.tcl $bare {20u --capless 120u 140u} {SIGNOFF_CAPLESS 1}
} -match glob -result {1 {Error: *has no column v(ready)*}}

file delete -force $scratch
cleanupTests
