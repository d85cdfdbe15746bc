source [file join [file dirname [info script]] measure.tcl]

measure::main {
    if {$argv ni {{} --last-enable}} {
        error "usage: post_wake.tcl ?--last-enable?"
    }
    set edge [expr {$argv eq "--last-enable" ? "last" : "first"}]
    set folder [measure::environment SIGNOFF_DIR]
    set vlogic [measure::number [measure::environment SIGNOFF_VLOGIC]]
    set table [measure::read_table [file join $folder wake.dat] {time v(en) v(vout) v(ready) iin}]
    set figures [measure::wake {*}[lmap column {time v(en) v(vout) v(ready) iin} {dict get $table $column}] $vlogic $edge]
    measure::report $figures {t_wake_us ready_margin_us iin_peak_ma}
}
