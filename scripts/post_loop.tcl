source [file join [file dirname [info script]] measure.tcl]

# Each loop_K.dat holds the loop gain broken at VOUT and the return ratio of
# the adaptive path broken at the sense_ab drain, written as
#   let loop_gain = ...
#   let ab_ratio = ...
#   wrdata loop_K.dat loop_gain ab_ratio
# so its columns are frequency, real(loop_gain), imag(loop_gain),
# real(ab_ratio) and imag(ab_ratio).
set columns {frequency real(loop_gain) imag(loop_gain) real(ab_ratio) imag(ab_ratio)}

measure::main {
    if {[llength $argv] != 1 || ![regexp {^[1-9][0-9]*$} [lindex $argv 0]]} {
        error "usage: post_loop.tcl LOAD_COUNT"
    }
    set folder [measure::environment SIGNOFF_DIR]

    # read every load before printing, so a bad file prints no figure
    set tables {}
    for {set k 1} {$k <= [lindex $argv 0]} {incr k} {
        lappend tables [measure::read_table [file join $folder loop_$k.dat] $columns]
    }

    foreach table $tables {
        lassign [lmap column $columns {dict get $table $column}] frequency gain_real gain_imag ab_real ab_imag
        set figures [measure::phase_margin $frequency $gain_real $gain_imag]
        dict set figures ab_ratio_dc [measure::magnitude_at $frequency $ab_real $ab_imag [lindex $frequency 0]]
        if {[dict exists $figures ugf]} {
            dict set figures ab_ratio_ugf [measure::magnitude_at $frequency $ab_real $ab_imag [dict get $figures ugf]]
        } else {
            dict set figures ab_ratio_ugf failed
        }
        measure::report $figures {pm_deg ugf_khz ab_ratio_dc ab_ratio_ugf}
    }
}
