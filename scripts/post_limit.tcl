source [file join [file dirname [info script]] measure.tcl]

# limit_K.dat holds the limit loop's gain broken at the sense current, one
# file per level (1 inrush, 2 normal): frequency, real and imaginary part
set columns {frequency real(loop_gain) imag(loop_gain)}

measure::main {
    set folder [measure::environment SIGNOFF_DIR]
    set tables [lmap level {1 2} {
        measure::read_table [file join $folder limit_$level.dat] $columns
    }]
    foreach table $tables {
        lassign [lmap column $columns {dict get $table $column}] frequency real imag
        measure::report [measure::phase_margin $frequency $real $imag] {pm_deg ugf_khz}
    }
}
