source [file join [file dirname [info script]] measure_capless.tcl]

# ringing_K.dat holds time and v(vout) of case K, the load step at STEP_TIME
measure::main {
    if {[llength $argv] != 2 || ![regexp {^[1-9][0-9]*$} [lindex $argv 0]]} {
        error "usage: post_ringing.tcl CASE_COUNT STEP_TIME"
    }
    lassign $argv count step
    set t_step [measure::number $step]
    set folder [measure::environment SIGNOFF_DIR]

    # every case is read and measured before anything is printed
    set worst -1.0
    for {set k 1} {$k <= $count} {incr k} {
        set table [measure::read_table [file join $folder ringing_$k.dat] {time v(vout)}]
        set figures [capless::ringing [dict get $table time] [dict get $table v(vout)] $t_step]
        if {[dict get $figures ratio] > $worst} {
            set worst [dict get $figures ratio]
            set worst_case $k
            set first [lindex [dict get $figures peaks] 0]
        }
    }
    measure::report [dict create ringing_ratio $worst ringing_case $worst_case \
        ringing_first_mv [expr {$first * 1e3}]] {ringing_ratio ringing_case ringing_first_mv}
}
