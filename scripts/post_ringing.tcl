source [file join [file dirname [info script]] measure_capless.tcl]

# ringing_K.dat holds time, v(vout), i_boost and i_pull of case K, the load
# step at STEP_TIME
measure::main {
    if {[llength $argv] != 2 || ![regexp {^[1-9][0-9]*$} [lindex $argv 0]]} {
        error "usage: post_ringing.tcl CASE_COUNT STEP_TIME"
    }
    lassign $argv count step
    set t_step [measure::number $step]
    set folder [measure::environment SIGNOFF_DIR]

    # every case is read and measured before anything is printed
    set worst -1.0
    set rest {}
    for {set k 1} {$k <= $count} {incr k} {
        set table [measure::read_table [file join $folder ringing_$k.dat] {time v(vout) i_boost i_pull}]
        set times [dict get $table time]
        set figures [capless::ringing $times [dict get $table v(vout)] $t_step]
        if {[dict get $figures ratio] > $worst} {
            set worst [dict get $figures ratio]
            set worst_case $k
            set first [lindex [dict get $figures peaks] 0]
        }
        lappend rest [lmap column {i_boost i_pull} {
            expr {[capless::rest_current $times [dict get $table $column] 0.2e-6 $t_step] * 1e9}
        }]
    }
    measure::report [dict create ringing_ratio $worst ringing_case $worst_case \
        ringing_first_mv [expr {$first * 1e3}]] {ringing_ratio ringing_case ringing_first_mv}

    # window's boost and pull-down before the step, in nA
    set boost_worst -1.0
    set pull_worst -1.0
    set k 0
    foreach currents $rest {
        incr k
        lassign $currents boost pull
        measure::report [dict create boost_rest_na $boost pull_rest_na $pull] {boost_rest_na pull_rest_na}
        if {$boost > $boost_worst} {
            set boost_worst $boost
            set boost_case $k
        }
        if {$pull > $pull_worst} {
            set pull_worst $pull
            set pull_case $k
        }
    }
    set window [expr {max($boost_worst, $pull_worst)}]
    set window_case [expr {$boost_worst >= $pull_worst ? $boost_case : $pull_case}]
    measure::report [dict create boost_rest_max_na $boost_worst pull_rest_max_na $pull_worst \
        window_rest_na $window window_rest_case $window_case] \
        {boost_rest_max_na pull_rest_max_na window_rest_na window_rest_case}
}
