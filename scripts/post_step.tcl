source [file join [file dirname [info script]] measure_capless.tcl]

# With SIGNOFF_CAPLESS high the deck steps at CAPLESS_STEP and back at
# CAPLESS_RETURN, and READY is read as well.
measure::main {
    set usage "usage: post_step.tcl STEP_TIME ?--capless CAPLESS_STEP CAPLESS_RETURN?"
    if {[llength $argv] == 1} {
        set capless_times {}
    } elseif {[llength $argv] == 4 && [lindex $argv 1] eq "--capless"} {
        set capless_times [lmap time [lrange $argv 2 3] {measure::number $time}]
    } else {
        error $usage
    }
    set t_step [measure::number [lindex $argv 0]]
    set folder [measure::environment SIGNOFF_DIR]
    set strap [expr {[info exists env(SIGNOFF_CAPLESS)] && $env(SIGNOFF_CAPLESS) ne ""
        ? [measure::number $env(SIGNOFF_CAPLESS)] > 0.5 : 0}]

    if {$strap} {
        if {$capless_times eq ""} {
            error "the capless mode needs --capless CAPLESS_STEP CAPLESS_RETURN"
        }
        lassign $capless_times t_step t_return
        set vlogic [measure::number [measure::environment SIGNOFF_VLOGIC]]
        set table [measure::read_table [file join $folder step.dat] {time v(vout) v(ready)}]
        lassign [lmap column {time v(vout) v(ready)} {dict get $table $column}] times vout ready
        set figures [measure::undershoot $times $vout $t_step]
        dict set figures overshoot_mv [capless::overshoot $times $vout $t_return]
        dict set figures ready_min_pct [capless::ready_held $times $ready $t_step $vlogic]
        measure::report $figures {undershoot_mv overshoot_mv ready_min_pct}
    } else {
        set table [measure::read_table [file join $folder step.dat] {time v(vout)}]
        measure::report [measure::undershoot [dict get $table time] [dict get $table v(vout)] $t_step] undershoot_mv
    }
}
