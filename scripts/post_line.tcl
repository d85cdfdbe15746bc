source [file join [file dirname [info script]] measure_line.tcl]

# line_K.dat holds time and v(vout) of case K, VIN rising at STEP_TIME
measure::main {
    if {[llength $argv] != 2 || ![regexp {^[1-9][0-9]*$} [lindex $argv 0]]} {
        error "usage: post_line.tcl CASE_COUNT STEP_TIME"
    }
    lassign $argv count step
    set t_step [measure::number $step]
    set folder [measure::environment SIGNOFF_DIR]

    # every case is read and measured before anything is printed
    set cases {}
    for {set k 1} {$k <= $count} {incr k} {
        set table [measure::read_table [file join $folder line_$k.dat] {time v(vout)}]
        lappend cases [line::deviation [dict get $table time] [dict get $table v(vout)] $t_step]
    }

    set worst -Inf
    set k 0
    foreach figures $cases {
        incr k
        measure::report [dict create line_above_mv [dict get $figures above_mv] \
            line_below_mv [dict get $figures below_mv]] {line_above_mv line_below_mv}
        set deviation [expr {max([dict get $figures above_mv], [dict get $figures below_mv])}]
        if {$deviation > $worst} {
            set worst $deviation
            set worst_case $k
        }
    }
    measure::report [dict create line_deviation_mv $worst line_case $worst_case] {line_deviation_mv line_case}
}
