source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set folder [measure::environment SIGNOFF_DIR]
    set vlogic [measure::number [measure::environment SIGNOFF_VLOGIC]]
    set table [measure::read_table [file join $folder wake.dat] {time v(en) v(vout) v(ready) iin}]
    set figures [measure::wake {*}[lmap column {time v(en) v(vout) v(ready) iin} {dict get $table $column}] $vlogic]
    measure::report $figures {t_wake_us ready_margin_us iin_peak_ma}
}
