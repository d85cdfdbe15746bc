package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set logs [file join $root tests cases capless_runs]
source [file join $root scripts capless_runs.tcl]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-capless-runs-[pid]]
file delete -force $scratch
file mkdir $scratch

proc log {name} {
    file join $::logs $name.log
}

# a run folder of the wake bench with a rising EN at 2 us and a VOUT peak
# of 1.25 V at 5 us, ahead of a larger one before EN; VOUT falls from
# 1.22 V at 9 us to 1.2 V at 20 us, so the last 10 us swing by 18.2 mV
proc wake_run {name post} {
    set run [file join $::scratch $name]
    file mkdir $run
    set channel [open [file join $run wake.dat] w]
    puts $channel " time               v(en)              v(vout)"
    foreach {t en vout} {
        0 0 0  1e-6 0 1.4  1.5e-6 0 0  1.99e-6 0 0  2.01e-6 1.2 0  5e-6 1.2 1.25  6e-6 1.2 1.2  9e-6 1.2 1.22  20e-6 1.2 1.2
    } {
        puts $channel [format " % .10e  % .10e  % .10e" $t $en $vout]
    }
    close $channel
    set channel [open [file join $run post.log] w]
    puts -nonewline $channel $post
    close $channel
    return $run
}

test log-figures {NAME = VALUE lines of a log} -body {
    set figures [log_figures [log loop_command]]
    list [dict get $figures pm_deg] [dict get $figures ugf_khz] [dict size $figures]
} -result {62.5 812.4 5}

test log-figures-missing {a missing log fails} -body {
    log_figures [file join $scratch none.log]
} -returnCodes error -match glob -result {couldn't open *none.log*}

test log-figures-garbled {a figure that is not a number fails} -body {
    set path [file join $scratch garbled.log]
    set channel [open $path w]
    puts $channel "vreg = 1.2003\npm_deg = 6x2.5\nugf_khz = 812.4"
    close $channel
    log_figures $path
} -returnCodes error -result {pm_deg has no number in garbled.log: 6x2.5}

test log-figures-failed {a measure that found nothing stays as the word it printed} -body {
    set path [file join $scratch failed.log]
    set channel [open $path w]
    puts $channel "t_wake_us = 7.5\nready_margin_us = failed\nready_time_us = none"
    close $channel
    log_figures $path
} -result {t_wake_us 7.5 ready_margin_us failed ready_time_us none}

test wake-result-garbled {a garbled wake.dat fails} -body {
    set run [wake_run garbled "t_wake_us = 7.5\nready_margin_us = 3.25\niin_peak_ma = 28\n"]
    set channel [open [file join $run wake.dat] a]
    puts $channel " 2.1e-05 1.2 x1.2"
    close $channel
    wake_result $run
} -returnCodes error -match glob -result {*wake.dat line * is not numeric: 2.1e-05 1.2 x1.2}

test failure-timestep {a timestep failure is a stop, with its line} -body {
    failure [list [log timestep]]
} -result {stopped {doAnalyses: TRAN:  Timestep too small; time = 4.21e-06, timestep = 1.25e-21: trouble with node "xdut.xcore.gate"}}

test failure-unregulated {the deck's regulation check is recorded as such} -body {
    failure [list [log unregulated]]
} -result {unregulated {operating point out of regulation}}

test failure-post {a post script's error is recorded with its text} -body {
    failure [list [log post_error]]
} -result {error {VOUT has not settled at the end of the run}}

test failure-order {the cause does not hang on the order of the logs} -body {
    list [failure [list [log unregulated] [log timestep]]] [failure [list [log timestep] [log unregulated]]] \
        [failure [list [log post_error] [log unregulated]]] [failure [list [log unregulated] [log post_error]]]
} -result [list [failure [list [log timestep]]] [failure [list [log timestep]]] \
    [failure [list [log unregulated]]] [failure [list [log unregulated]]]]

test failure-crash {a log that ends without a cause is a crash} -body {
    lindex [failure [list [log truncated]]] 0
} -result crash

test failure-no-log {no log at all is a crash} -body {
    failure [list [file join $scratch none.log]]
} -result {crash {no known cause in none.log}}

test wake-result {figures of a passed wake, with the highest VOUT after EN} -body {
    set run [wake_run passed "t_wake_us = 7.5\nready_margin_us = 3.25\niin_peak_ma = 28\n"]
    set figures [wake_result $run]
    list [wake_line $figures] [dict get $figures status]
} -result {{7.5 | 3.25 | 28 | 1.2500 | 18.2} {ok {}}}

test wake-result-error {a post error after the figures is recorded beside them} -body {
    wake_line [wake_result [wake_run unsettled [string map {41.2 28} [read [open [log post_error]]]]]]
} -result {failed | failed | 28 | 1.2500 | 18.2 | error: VOUT has not settled at the end of the run}

test wake-result-stopped {a wake whose ngspice stopped has no figures} -body {
    set run [wake_run stopped ""]
    file copy [log timestep] [file join $run run.log]
    wake_line [wake_result $run]
} -result {- | - | - | - | - | stopped: doAnalyses: TRAN:  Timestep too small; time = 4.21e-06, timestep = 1.25e-21: trouble with node "xdut.xcore.gate"}

test wake-result-no-enable {a wake.dat without an EN edge fails} -body {
    set run [wake_run no_enable "t_wake_us = 7.5\nready_margin_us = 3.25\niin_peak_ma = 28\n"]
    set channel [open [file join $run wake.dat] w]
    puts $channel " time               v(en)              v(vout)\n 0 0 0\n 1e-6 0 1.2"
    close $channel
    wake_result $run
} -returnCodes error -match glob -result {no EN edge in *wake.dat}

test timed-out {signoff's time-out line of the named bench, and of no other} -body {
    set log [file join $scratch sim.log]
    set channel [open $log w]
    puts $channel "loop_0 tt capless=0.0: vreg=1.2045, pm_deg=-10.323"
    puts $channel "wake_restart tt capless=0.0: ngspice had not finished after 12 minutes (patience = 1); see x/run.log"
    puts $channel "wake tt capless=0.0 cout=100p: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see y/run.log"
    close $channel
    list [timed_out $log wake] [timed_out $log wake_restart] [timed_out $log loop_0] [timed_out $log wak]
} -result {{ngspice had not finished after 30 minutes} {ngspice had not finished after 12 minutes} {} {}}

test timed-out-missing {a missing signoff log fails} -body {
    timed_out [file join $scratch none.log] wake
} -returnCodes error -match glob -result {couldn't open *none.log*}

test swing-at-end {highest less lowest over the last span, each order of two peaks} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    list [format %.4f [swing_at_end $times {1.2 1.9 1.2 1.3 1.1 1.2} 3e-6]] \
        [format %.4f [swing_at_end $times {1.2 1.9 1.2 1.1 1.3 1.2} 3e-6]] \
        [format %.4f [swing_at_end $times {1.2 1.2 1.2 1.2 1.2 1.2} 3e-6]]
} -result {0.2000 0.2000 0.0000}

test swing-at-end-start {the start of the span is interpolated, a point before it is left out} -body {
    format %.4f [swing_at_end {0 1e-6 2e-6 3e-6} {1.0 2.0 1.2 1.2} 1.5e-6]
} -result 0.4000

test swing-at-end-short {a run shorter than the span fails} -body {
    swing_at_end {0 1e-6} {1.2 1.2} 10e-6
} -returnCodes error -result {swing_at_end: the run is shorter than 10e-6 s}

test swing-at-end-garbled {waveforms of unequal length fail} -body {
    swing_at_end {0 1e-6 2e-6} {1.2 1.2} 1e-6
} -returnCodes error -result {waveforms of unequal length (3 and 2)}

test run-folder {a bench with other than one run folder fails} -body {
    file mkdir [file join $scratch out spec loop_0 a] [file join $scratch out spec loop_0 b]
    list [catch {run_folder [file join $scratch out] loop_0} message] $message
} -match glob -result {1 {2 run folders for loop_0 in *}}

file delete -force $scratch
cleanupTests
