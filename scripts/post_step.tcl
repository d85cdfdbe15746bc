source [file join [file dirname [info script]] measure.tcl]

measure::main {
    if {[llength $argv] != 1} {
        error "usage: post_step.tcl STEP_TIME"
    }
    set t_step [measure::number [lindex $argv 0]]
    set folder [measure::environment SIGNOFF_DIR]
    set table [measure::read_table [file join $folder step.dat] {time v(vout)}]
    set figures [measure::undershoot [dict get $table time] [dict get $table v(vout)] $t_step]
    measure::report $figures undershoot_mv
}
