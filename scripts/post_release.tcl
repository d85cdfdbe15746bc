source [file join [file dirname [info script]] measure_release.tcl]

# release_1.dat holds the load-on case, release_2.dat the release, each with
# time, v(vout) and i_load and the ramp from RAMP_START to RAMP_END
measure::main {
    if {[llength $argv] != 2} {
        error "usage: post_release.tcl RAMP_START RAMP_END"
    }
    lassign [lmap text $argv {measure::number $text}] t_ramp t_end
    set folder [measure::environment SIGNOFF_DIR]

    set tables {}
    foreach k {1 2} {
        set table [measure::read_table [file join $folder release_$k.dat] {time v(vout) i_load}]
        lappend tables [list [dict get $table time] [dict get $table v(vout)] [dict get $table i_load]]
    }
    lassign $tables load_on_case release_case

    # the release settles into the band around the load-on case's level
    set load_on [release::load_on {*}$load_on_case $t_ramp $t_end]
    set no_load [dict get $load_on level]
    set figures [release::release {*}$release_case $t_ramp $t_end $no_load]

    measure::report [dict create no_load_v $no_load \
        load_on_undershoot_mv [dict get $load_on undershoot_mv] \
        release_overshoot_mv [dict get $figures overshoot_mv] \
        release_settle_us [dict get $figures settle_us]] \
        {no_load_v load_on_undershoot_mv release_overshoot_mv release_settle_us}
}
