source [file join [file dirname [info script]] measure_disable.tcl]

# disable_1.dat holds the capless case with 100 pF and disable_2.dat the
# 1 uF case, each with EN, VOUT and the VIN current
measure::main {
    if {[llength $argv] != 0} {
        error "usage: post_disable.tcl"
    }
    set folder [measure::environment SIGNOFF_DIR]
    set vlogic [measure::number [measure::environment SIGNOFF_VLOGIC]]

    set columns {time v(en) v(vout) iin}
    set results {}
    foreach case {1 2} {
        set table [measure::read_table [file join $folder disable_$case.dat] $columns]
        lappend results [disable::off {*}[lmap column $columns {dict get $table $column}] $vlogic]
    }
    lassign $results capless uf

    set figures [dict filter $capless key off_*]
    dict set figures discharge_us [dict get $capless discharge_us]
    dict set figures discharge_1uf_us [dict get $uf discharge_us]
    measure::report $figures {off_peak_v off_iin_ma discharge_us discharge_1uf_us}
}
